# PAIR ROW
# npn13G2 Nx = 10 from the kit's PCell (build/layout/npn13g2_nx10.gds, cell npn13G2).
# In its own frame the emitters sit at x = 1.85 k (k = 0..9), the collector Metal1 at
# y 1.02..1.46, the base Metal1 at y -1.26..-1.02 and the emitter Metal2 at y -0.785..0.77,
# all spanning x -0.975..17.625; the cell spans x -3.35..20.0.
# Pair beside the axis, dummies outboard, so the collectors stay short.
set pair_x 4.35
set dummy_x 28.7

proc npn {x flip} {
    box 0 0 0 0
    if {$flip} {
        getcell npn13G2 h child 0 0 parent ${x}um 0um
    } else {
        getcell npn13G2 child 0 0 parent ${x}um 0um
    }
}

proc span {x} {
    # device metal span of an npn whose emitter 0 sits at |x| on the right-hand side
    return [list [expr {$x - 0.925}] [expr {$x + 17.575}]]
}

proc pair_row {} {
    global pair_x dummy_x
    npn [expr {-$pair_x}] 1
    npn $pair_x 0
    npn [expr {-$dummy_x}] 1
    npn $dummy_x 0

    # emitter: the PCell's Metal2 strap, bridged between devices, under Metal3 to Metal5 that
    # stay 1.5 um clear of the collectors; 8.15 um of width in all for the tail current
    lassign [span $pair_x] p0 p1
    lassign [span $dummy_x] d0 d1
    mirror m2 0 -0.785 $d1 0.77
    rect m2 [expr {-$p0}] -0.785 $p0 0.77
    stack 3 5 -$d1 -1.9 $d1 0.3
    rect via2 -[expr {$d1 - 0.3}] -0.6 [expr {$d1 - 0.3}] 0.25
    # Magic does not take the PCell's own Via1 from emitter to strap: draw them again, on
    # the same places
    foreach x [list $pair_x $dummy_x] {
        for {set k 0} {$k < 10} {incr k} {
            set xe [expr {$x + 1.85 * $k}]
            mirror via1 [expr {$xe - 0.3}] -0.72 [expr {$xe + 0.3}] -0.53
        }
    }

    # collectors up to TopMetal1, 3 um wide for the tail current. Metal3 and above start
    # 1.1 um clear of the emitter strap, which would otherwise load each collector.
    mirror m1 [expr {$p0 + 0.1}] 1.02 [expr {$p1 - 0.1}] 2.3
    mirror via1 [expr {$p0 + 0.1}] 1.8 [expr {$p1 - 0.1}] 2.25
    mstack 2 5 [expr {$p0 + 0.1}] 1.8 [expr {$p1 - 0.1}] 2.75
    mirror m5 [expr {$p0 + 0.1}] 1.8 [expr {$p1 - 0.1}] 3.0
    mirror via5 [expr {$p0 + 0.45}] 2.2 [expr {$p1 - 0.45}] 2.9
    mirror m6 [expr {$p0 - 0.05}] 1.75 [expr {$p1 + 0.05}] 4.75

    # bases down to TopMetal1, which meets the bank's base sheet
    mirror m1 [expr {$p0 - 0.05}] -3.1 [expr {$p1 + 0.05}] -1.02
    mstack 1 5 [expr {$p0 + 0.2}] -3.0 [expr {$p1 - 0.2}] -2.15
    mirror via5 [expr {$p0 + 0.3}] -2.9 [expr {$p1 - 0.3}] -2.25
    mirror m6 [expr {$p0 - 0.15}] -5.8 [expr {$p1 + 0.15}] -1.8

    # dummy collectors to a vcc rail on Metal3, dummy bases down to the dbase line
    mirror m1 [expr {$d0 + 0.1}] 1.02 [expr {$d1 - 0.1}] 1.46
    mirror via1 [expr {$d0 + 0.1}] 1.06 [expr {$d1 - 0.1}] 1.42
    mirror via2 [expr {$d0 + 0.1}] 1.06 [expr {$d1 - 0.1}] 1.42
    mirror m3 [expr {$d0 + 0.1}] 1.02 [expr {$d1 - 0.1}] 2.9
    mirror m3 [expr {$d0 + 0.1}] 1.9 48.5 2.9
    mirror m1 [expr {$d0 + 0.1}] -4.3 [expr {$d1 - 0.1}] -1.02
    mirror via1 [expr {$d0 + 0.2}] -4.25 [expr {$d1 - 0.2}] -4.05
    mirror m2 [expr {$d0 + 0.1}] -4.3 [expr {$d1 - 0.1}] -4.0
    rect m2 -50.0 -4.3 50.0 -4.0
}

# PRIMARY BANK
# The units sit in one row on the collector sheet, so their top plates add no wire. The
# switches sit on the axis in rows above, narrowest first, with their pull-downs beside
# them; each unit's bottom plate rises on Metal4 to its row. Pull-down sources and the
# gates leave each row outward on Metal3 to tracks beyond the units.
set bank_units {1.31 1.86 2.63 3.71}
# An odd finger count puts one end stripe on each side of a differential switch, so both
# of its nodes carry the same junction.
set bank_fingers {3 5 11 23}
set bank_finger_widths {2.4 2.88 2.62 2.5}
set lines_y 30.0
set units_y 5.0
set rows_y 11.5
set row_pitch 4.2
set vss_track 21.5
set gate_track 22.5

proc line_y {name} {
    global lines_y
    set order {b0 b1 b2 b3 vss}
    set y [expr {$lines_y + 1.0 * [lsearch $order $name]}]
    return [list $y [expr {$y + 0.5}]]
}

proc riser {x0 y0 name} {
    # Metal4 from a Metal3 pad at (x0, y0) up to a line above the bank
    lassign [line_y $name] ly0 ly1
    rect m4 $x0 $y0 [expr {$x0 + 0.5}] $ly1
    rect via3 $x0 $y0 [expr {$x0 + 0.5}] [expr {$y0 + 0.5}]
    rect via3 $x0 $ly0 [expr {$x0 + 0.5}] $ly1
}

proc primary_bank {} {
    global bank_units bank_fingers bank_finger_widths units_y rows_y row_pitch vss_track gate_track

    # units in a row on each side, bit 0 nearest the axis
    set x 4.4
    foreach bit {0 1 2 3} unit $bank_units {
        set size [expr {$unit + 1.2}]
        mim cpa$bit $unit [expr {-$x - $size}] $units_y
        mim cpb$bit $unit $x $units_y
        set riser_x($bit) [expr {$x + $size - 0.55}]
        set riser_y($bit) [expr {$units_y + $size - 0.55}]
        set x [expr {$x + $size + 0.8}]
    }
    set units_end [expr {$x - 0.8}]

    # collector sheet over the units
    mirror m6 3.375 1.75 [expr {$units_end + 0.05}] [expr {$units_y + 3.71 + 0.6 + 0.45}]

    foreach bit {0 1 2 3} nf $bank_fingers wf $bank_finger_widths {
        set width [expr {0.51 * $nf + 0.3}]
        set y0 [expr {$rows_y + $row_pitch * $bit}]
        set half [expr {$width / 2.0}]
        set sw [mos mp$bit sg13_lv_nmos $wf 0.13 $nf [expr {-$half}] $y0]
        set pda [mos mpa$bit sg13_lv_nmos 1.0 0.13 1 [expr {-$half - 0.6 - 0.81}] $y0 0]
        set pdb [mos mpb$bit sg13_lv_nmos 1.0 0.13 1 [expr {$half + 0.6}] $y0 1]
        lassign [dict get $sw hi] hi0 hi1
        lassign [dict get $sw gtop] g0 g1
        lassign [dict get $pda lo] alo0 alo1
        lassign [dict get $pda hi] ahi0 ahi1
        lassign [dict get $pdb lo] blo0 blo1
        lassign [dict get $pdb hi] bhi0 bhi1
        set ax0 [expr {-$half - 0.6 - 0.81}]
        set bx0 [expr {$half + 0.6}]
        set bx1 [expr {$bx0 + 0.81}]

        # node a: switch lower bar and pull-down a's lower bar (its drain) out to the unit
        set ux $riser_x($bit)
        rect m3 [expr {-$ux - 0.5}] $alo0 [expr {-$half + 0.3}] $alo1
        rect m4 [expr {-$ux - 0.5}] $riser_y($bit) [expr {-$ux}] $alo1
        stack 3 5 [expr {-$ux - 0.5}] $riser_y($bit) [expr {-$ux}] [expr {$riser_y($bit) + 0.5}]
        rect via3 [expr {-$ux - 0.5}] $alo0 [expr {-$ux}] $alo1
        # node b: switch upper bar out to the unit, pull-down b's upper bar (its drain) up on Metal4
        rect m3 [expr {$half - 0.3}] $hi0 [expr {$ux + 0.5}] $hi1
        rect m4 $ux $riser_y($bit) [expr {$ux + 0.5}] $hi1
        stack 3 5 $ux $riser_y($bit) [expr {$ux + 0.5}] [expr {$riser_y($bit) + 0.5}]
        rect via3 $ux $hi0 [expr {$ux + 0.5}] $hi1
        rect m4 [expr {$bx0 + 0.15}] $bhi0 [expr {$bx0 + 0.65}] $hi1
        rect via3 [expr {$bx0 + 0.15}] $bhi0 [expr {$bx0 + 0.65}] $bhi1
        rect via3 [expr {$bx0 + 0.15}] $hi0 [expr {$bx0 + 0.65}] $hi1

        # pull-down sources out to the vss tracks
        rect m3 [expr {-$vss_track - 0.5}] $ahi0 [expr {$ax0 + 0.3}] $ahi1
        rect m3 [expr {$bx1 - 0.3}] $blo0 [expr {$vss_track + 0.5}] $blo1
        rect via3 [expr {-$vss_track - 0.5}] $ahi0 [expr {-$vss_track}] $ahi1
        rect via3 $vss_track $blo0 [expr {$vss_track + 0.5}] $blo1

        # one gate bar across the row at the switch's top bar, the pull-downs' bars raised
        # to it, out to a track on each side
        foreach pd [list $pda $pdb] {
            set px0 [dict get $pd x0]
            rect m2 [expr {$px0 + 0.1}] [lindex [dict get $pd gtop] 0] [expr {$px0 + 0.71}] $g1
        }
        rect m2 [expr {-$bx1 - 0.9}] $g0 [expr {$bx1 + 0.9}] $g1
        mirror via2 [expr {$bx1 + 0.4}] $g0 [expr {$bx1 + 0.9}] $g1
        set track [expr {$gate_track + 0.8 * $bit}]
        mirror m3 [expr {$bx1 + 0.4}] $g0 [expr {$track + 0.5}] [expr {$g0 + 0.5}]
        riser $track $g0 b$bit
        riser [expr {-$track - 0.5}] $g0 b$bit
    }

    # vss tracks, and the substrate ties between the rows and the lines
    lassign [line_y vss] v0 v1
    mirror m4 $vss_track $rows_y [expr {$vss_track + 0.5}] $v1
    mirror via3 $vss_track $v0 [expr {$vss_track + 0.5}] $v1
    tap p -20.0 28.3 20.0 29.1
    rect m1 -20.0 28.3 20.0 29.1
    stack 1 4 -0.5 28.3 0.5 29.1
    riser -0.5 28.3 vss
}

# STEERING
# Three inverters from en to dbase above the b lines on the left; each nmos source is its
# lower bar, each drain its upper bar, and the pmos sit in one n-well tied to vcc.
proc steering {} {
    set x -46.0
    set yn 39.0
    set yp 47.0
    set stages {{1 2.0 1 2.0 1 en enb} {2 2.0 1 4.0 2 enb enbuf} {3 4.0 4 4.0 2 enbuf dbase}}
    rect nwell -47.5 [expr {$yp - 1.5}] -25.0 [expr {$yp + 6.5}]
    tap n -47.0 [expr {$yp + 5.0}] -25.5 [expr {$yp + 6.0}]
    rect m1 -47.0 [expr {$yp + 5.0}] -25.5 [expr {$yp + 6.0}]
    tap p -47.0 [expr {$yn - 2.0}] -25.5 [expr {$yn - 1.0}]
    rect m1 -47.0 [expr {$yn - 2.0}] -25.5 [expr {$yn - 1.0}]
    foreach stage $stages {
        lassign $stage k wn nfn wp nfp in out
        set n [mos mi${k}n sg13_lv_nmos $wn 0.13 $nfn $x $yn]
        set p [mos mi${k}p sg13_lv_pmos $wp 0.13 $nfp $x $yp]
        set xn1 [dict get $n x1]
        set xp1 [dict get $p x1]
        set xr [expr {max($xn1, $xp1)}]

        # gate: both bars to an Metal2 column on the left
        lassign [dict get $n gtop] a0 a1
        lassign [dict get $p gbot] b0 b1
        rect m2 [expr {$x - 0.9}] $a0 [expr {$x + 0.7}] $a1
        rect m2 [expr {$x - 0.9}] $b0 [expr {$x + 0.7}] $b1
        rect m2 [expr {$x - 0.9}] $a0 [expr {$x - 0.6}] $b1
        set gate($k) [list [expr {$x - 0.9}] $a0 [expr {$x - 0.6}] $b1]

        # drains: upper bars joined on Metal4 at the right
        lassign [dict get $n hi] h0 h1
        lassign [dict get $p hi] q0 q1
        rect m3 [expr {$xn1 - 0.5}] $h0 [expr {$xr + 0.8}] $h1
        rect m3 [expr {$xp1 - 0.5}] $q0 [expr {$xr + 0.8}] $q1
        rect m4 [expr {$xr + 0.3}] $h0 [expr {$xr + 0.8}] $q1
        rect via3 [expr {$xr + 0.3}] $h0 [expr {$xr + 0.8}] $h1
        rect via3 [expr {$xr + 0.3}] $q0 [expr {$xr + 0.8}] $q1
        set drain($k) [list [expr {$xr + 0.3}] $h0 [expr {$xr + 0.8}] $q1]

        # sources: nmos lower bar down to the p-tap row, pmos lower bar up to the n-tap row
        lassign [dict get $n lo] l0 l1
        lassign [dict get $p lo] m0 m1
        stack 1 3 [expr {$x + 0.2}] [expr {$yn - 2.0}] [expr {$x + 0.7}] [expr {$yn - 1.0}]
        rect m3 [expr {$x + 0.2}] [expr {$yn - 2.0}] [expr {$x + 0.7}] $l1
        stack 1 3 [expr {$x + 0.2}] [expr {$yp + 5.0}] [expr {$x + 0.7}] [expr {$yp + 6.0}]
        rect m4 [expr {$x + 0.2}] $m0 [expr {$x + 0.7}] [expr {$yp + 6.0}]
        rect via3 [expr {$x + 0.2}] $m0 [expr {$x + 0.7}] $m1
        rect via3 [expr {$x + 0.2}] [expr {$yp + 5.0}] [expr {$x + 0.7}] [expr {$yp + 6.0}]

        set x [expr {$xr + 2.5}]
    }

    # stage to stage: drain column down to the next gate column on Metal2
    foreach k {1 2} {
        set next [expr {$k + 1}]
        lassign $drain($k) dx0 dy0 dx1 dy1
        lassign $gate($next) gx0 gy0 gx1 gy1
        set ym [expr {($gy0 + $gy1) / 2.0}]
        rect via3 $dx0 [expr {$ym - 0.25}] $dx1 [expr {$ym + 0.25}]
        rect via2 $dx0 [expr {$ym - 0.25}] $dx1 [expr {$ym + 0.25}]
        rect m2 $dx0 [expr {$ym - 0.15}] $gx1 [expr {$ym + 0.15}]
    }
    return [list $gate(1) $drain(3)]
}
