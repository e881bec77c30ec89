# PAIR ROW
# npn13G2 Nx = 10 from the kit's PCell (build/layout/npn13g2_nx10.gds, cell npn13G2).
# In its own frame the emitters sit at x = 1.85 k (k = 0..9), the collector Metal1 at
# y 1.02..1.46, the base Metal1 at y -1.26..-1.02 and the emitter Metal2 at y -0.785..0.77,
# all spanning x -0.975..17.625; the cell spans x -3.35..20.0.
# Pair beside the axis, dummies outboard, so the collectors and the fixed capacitor stay close.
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

    # emitter: the PCell's Metal2 strap, bridged between devices and doubled on Metal3
    lassign [span $pair_x] p0 p1
    lassign [span $dummy_x] d0 d1
    mirror m2 0 -0.785 $d1 0.77
    rect m2 [expr {-$p0}] -0.785 $p0 0.77
    mirror via2 [expr {$p0 + 0.3}] -0.6 [expr {$d1 - 0.3}] 0.6
    rect via2 -[expr {$p0 - 0.3}] -0.6 [expr {$p0 - 0.3}] 0.6
    mirror m3 0 -0.785 $d1 0.77
    # Magic does not take the PCell's own Via1 from emitter to strap: draw them again, on
    # the same places
    foreach x [list $pair_x $dummy_x] {
        for {set k 0} {$k < 10} {incr k} {
            set xe [expr {$x + 1.85 * $k}]
            mirror via1 [expr {$xe - 0.3}] -0.72 [expr {$xe + 0.3}] -0.53
        }
    }

    # collectors up to TopMetal1, 3 um wide for the tail current
    mstack 2 5 [expr {$p0 + 0.1}] 1.02 [expr {$p1 - 0.1}] 1.46
    mirror via1 [expr {$p0 + 0.1}] 1.06 [expr {$p1 - 0.1}] 1.42
    mirror m5 [expr {$p0 + 0.1}] 1.02 [expr {$p1 - 0.1}] 2.3
    mirror via5 [expr {$p0 + 0.45}] 1.35 [expr {$p1 - 0.45}] 2.1
    mirror m6 [expr {$p0 - 0.05}] 0.9 [expr {$p1 + 0.05}] 3.9

    # bases down to TopMetal1, which meets the bank's base sheet
    mirror m1 [expr {$p0 - 0.05}] -2.3 [expr {$p1 + 0.05}] -1.02
    mstack 1 5 [expr {$p0 + 0.2}] -2.2 [expr {$p1 - 0.2}] -1.35
    mirror via5 [expr {$p0 + 0.3}] -2.1 [expr {$p1 - 0.3}] -1.45
    mirror m6 [expr {$p0 - 0.15}] -5.8 [expr {$p1 + 0.15}] -1.0

    # dummy collectors to a vcc rail on Metal3, dummy bases down to the dbase line
    mirror m1 [expr {$d0 + 0.1}] 1.02 [expr {$d1 - 0.1}] 1.46
    mirror via1 [expr {$d0 + 0.1}] 1.06 [expr {$d1 - 0.1}] 1.42
    mirror via2 [expr {$d0 + 0.1}] 1.06 [expr {$d1 - 0.1}] 1.42
    mirror m3 [expr {$d0 + 0.1}] 1.02 [expr {$d1 - 0.1}] 2.9
    mirror m3 [expr {$d0 + 0.1}] 1.9 48.5 2.9
    mirror m1 [expr {$d0 + 0.1}] -3.1 [expr {$d1 - 0.1}] -1.02
    mirror via1 [expr {$d0 + 0.2}] -3.05 [expr {$d1 - 0.2}] -2.85
    mirror m2 [expr {$d0 + 0.1}] -3.1 [expr {$d1 - 0.1}] -2.8
    rect m2 -50.0 -3.1 [expr {$d1 - 0.1}] -2.8
}

# PRIMARY BANK
# One row per bit above the collectors: the a and b units against the collector sheets,
# the differential switch on the axis, the pull-downs outboard of the units. Every gate
# and pull-down source rises on Metal4 to the b and vss lines above the bank.
set bank_units {1.31 1.86 2.63 3.71}
set bank_fingers {6 12 24 48}
set row_pitch 6.0
set lines_y 30.0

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
    global bank_units bank_fingers row_pitch
    foreach bit {0 1 2 3} unit $bank_units nf $bank_fingers {
        set row [expr {5.0 + $row_pitch * $bit}]
        set size [expr {$unit + 1.2}]

        # units, inner edge 14 um from the axis
        set cy [expr {$row + (5.0 - $size) / 2.0}]
        mim cpa$bit $unit [expr {-14.0 - $size}] $cy
        mim cpb$bit $unit 14.0 $cy

        # switch on the axis; lower bar to the a unit, upper bar to the b unit
        set width [expr {0.51 * $nf + 0.3}]
        set y0 [expr {$row + 1.5}]
        set sw [mos mp$bit sg13_lv_nmos 1.2 0.13 $nf [expr {-$width / 2.0}] $y0]
        lassign [dict get $sw lo] lo0 lo1
        lassign [dict get $sw hi] hi0 hi1
        rect m3 -14.6 $lo0 [expr {-$width / 2.0 + 0.3}] $lo1
        rect m3 [expr {$width / 2.0 - 0.3}] $hi0 14.6 $hi1
        stack 3 5 -14.6 [expr {$lo0 - 0.1}] -14.1 [expr {$lo0 + 0.4}]
        stack 3 5 14.1 [expr {$hi1 - 0.4}] 14.6 [expr {$hi1 + 0.1}]

        # switch gate from its top bar, right-hand end
        lassign [dict get $sw gtop] g0 g1
        set gx [expr {$width / 2.0}]
        rect m2 [expr {$gx - 0.3}] $g0 [expr {$gx + 0.9}] $g1
        rect via2 [expr {$gx + 0.35}] $g0 [expr {$gx + 0.85}] $g1
        rect m3 [expr {$gx + 0.35}] $g0 [expr {$gx + 0.85}] [expr {$g0 + 0.5}]
        riser [expr {$gx + 0.35}] $g0 b$bit

        # pull-downs in one column outboard of the largest unit, mirror images; their
        # vss risers share one track, their gate risers step out by bit
        set outer [expr {14.0 + 4.91 + 0.8}]
        set ux [expr {14.0 + $size - 0.6}]
        foreach side {-1 1} name [list mpa$bit mpb$bit] {
            set x0 [expr {$side < 0 ? -$outer - 0.81 : $outer}]
            set pd [mos $name sg13_lv_nmos 1.0 0.13 1 $x0 $y0 [expr {$side > 0}]]
            lassign [dict get $pd lo] plo0 plo1
            lassign [dict get $pd hi] phi0 phi1
            lassign [dict get $pd gbot] pg0 pg1
            # inner and outer edges of the pull-down, seen from the axis
            set near [expr {$side < 0 ? $x0 + 0.81 : $x0}]
            set far [expr {$side < 0 ? $x0 : $x0 + 0.81}]
            set s $side

            # drain (lower bar) to the unit's bottom plate
            rect m3 [expr {$near + $s * 0.3}] $plo0 [expr {$s * ($ux + 0.5)}] $plo1
            stack 3 5 [expr {$s * $ux}] [expr {$plo0 - 0.1}] [expr {$s * ($ux + 0.5)}] [expr {$plo0 + 0.4}]

            # source (upper bar) to the shared vss track
            set vx [expr {$far + $s * 0.3}]
            rect m3 [expr {$far - $s * 0.5}] $phi0 [expr {$vx + $s * 0.5}] $phi1
            set rx [expr {$side < 0 ? $vx - 0.5 : $vx}]
            riser $rx [expr {$phi1 - 0.5}] vss

            # gate from the bottom bar to its own track
            set gx [expr {$far + $s * (1.1 + 0.8 * $bit)}]
            rect m2 [expr {$far - $s * 0.3}] $pg0 [expr {$gx + $s * 0.5}] $pg1
            set rx [expr {$side < 0 ? $gx - 0.5 : $gx}]
            rect via2 $rx $pg0 [expr {$rx + 0.5}] $pg1
            rect m3 $rx $pg0 [expr {$rx + 0.5}] [expr {$pg0 + 0.5}]
            riser $rx $pg0 b$bit
        }
    }

    # top plates: one TopMetal1 sheet a side, joined to the collector bar
    mirror m6 13.6 0.9 21.95 [expr {5.0 + $row_pitch * 3 + 5.0}]

    # fixed primary capacitor across the axis: top plate cp, bottom plate cn
    set fix [mim cpfix 1.71 -1.455 4.4]
    rect m6 -3.7 4.5 [dict get $fix tx1] [dict get $fix ty1]
    rect m6 -3.7 0.9 -2.0 5.0

    # substrate ties above the bank, to the vss line
    rect psubdiff -24.0 28.6 24.0 29.4
    rect psubdiffcont -23.9 28.7 23.9 29.3
    rect m1 -24.0 28.6 24.0 29.4
    stack 1 4 -0.5 28.6 0.5 29.4
    riser -0.5 28.6 vss
    rect m5 0.8 4.4 3.6 5.0
    rect m5 3.0 1.02 3.6 5.0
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
    rect nsubdiff -47.0 [expr {$yp + 5.0}] -25.5 [expr {$yp + 6.0}]
    rect nsubdiffcont -46.9 [expr {$yp + 5.1}] -25.6 [expr {$yp + 5.9}]
    rect m1 -47.0 [expr {$yp + 5.0}] -25.5 [expr {$yp + 6.0}]
    rect psubdiff -47.0 [expr {$yn - 2.0}] -25.5 [expr {$yn - 1.0}]
    rect psubdiffcont -46.9 [expr {$yn - 1.9}] -25.6 [expr {$yn - 1.1}]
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
