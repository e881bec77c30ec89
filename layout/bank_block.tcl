# SECONDARY BANK, FIXED BASE CAPACITOR AND VARACTOR

proc bank_block {{pins 1}} {
    set ports {}

    # BASE SHEETS
    # One TopMetal1 sheet a side carries every top plate; only the top 3 um keep to the pin outline.
    mirror m6 -22.0 -3.0 -3.5 0.0
    lappend ports bp m6 {-22.0 -3.0 -3.5 0.0} bn m6 {3.5 -3.0 22.0 0.0}

    # FIXED CAPACITOR
    # Each unit's bottom plate rises into a Metal5 band above the units and crosses the axis
    # to the other base sheet in a second band, so the two routes are mirror images. They
    # twist at the axis, where bn drops to Metal4 under bp for 3 um.
    set fix 20.2
    set size [expr {$fix + 1.2}]
    set top [expr {-29.0 + $size}]
    mim bank_csfixa $fix [expr {-1.5 - $size}] -29.0
    mim bank_csfixb $fix 1.5 -29.0
    set a0 [expr {$top + 0.6}]
    set a1 [expr {$a0 + 1.0}]
    set c0 [expr {$a1 + 1.0}]
    set c1 [expr {$c0 + 1.0}]
    mirror m5 [expr {-1.5 - $size}] [expr {$top - 0.1}] -1.5 $a1
    rect m5 -1.0 $a0 1.5 $a1
    rect m5 -1.0 $a0 -0.4 $c1
    rect m5 -8.0 $c0 -0.4 $c1
    rect via5 -8.0 $c0 -2.0 $c1
    rect via4 -2.5 $a0 -1.9 $a1
    rect m4 -2.5 $a0 -1.9 $c1
    rect m4 -2.5 $c0 1.0 $c1
    rect via4 0.4 $c0 1.0 $c1
    rect m5 0.4 $c0 8.0 $c1
    rect via5 2.0 $c0 8.0 $c1

    # VARACTORS
    # pmos in its own n-well ring; the ring, sources and drains are all vtune. Full-height
    # Metal2 stripes would sit 0.15 um from the gate bars at l = 0.5, so the generator's
    # vias stay in the lower (even stripes) and upper (odd stripes) 30 %.
    set xv -36.5
    set yv -20.0
    set xf [expr {$xv + 0.36}]
    set yf [expr {$yv + 0.22}]
    box ${xv}um ${yv}um ${xv}um ${yv}um
    magic::gencell sg13g2::sg13_lv_pmos bank_mvp w 7.16 l 0.5 nf 10 guard 1 conn_gates 1 \
        viasrc -30 viadrn +30 topc 1 botc 1
    set xr [expr {-$xv - 9.82}]
    box ${xr}um ${yv}um ${xr}um ${yv}um
    magic::gencell sg13g2::sg13_lv_pmos bank_mvn w 7.16 l 0.5 nf 10 guard 1 conn_gates 1 \
        viasrc -30 viadrn +30 topc 1 botc 1
    set lo [list [expr {$yf + 0.55}] [expr {$yf + 2.34}]]
    set hi [list [expr {$yf + 5.57}] [expr {$yf + 7.36}]]
    for {set k 0} {$k <= 10} {incr k} {
        set xc [expr {$xf + 0.15 + 0.88 * $k}]
        set band [expr {$k % 2 ? $hi : $lo}]
        mirror via2 [expr {$xc - 0.1}] [lindex $band 0] [expr {$xc + 0.1}] [lindex $band 1]
    }
    foreach band [list $lo $hi] {
        mirror m3 [expr {$xv - 1.2}] [lindex $band 0] [expr {$xf + 9.05}] [lindex $band 1]
    }
    mirror m1 [expr {$xv - 1.2}] [lindex $lo 0] [expr {$xv + 0.08}] [lindex $hi 1]
    mstack 1 3 [expr {$xv - 1.2}] [lindex $lo 0] [expr {$xv - 0.5}] [lindex $hi 1]
    mstack 3 4 [expr {$xv - 1.2}] [expr {$yf + 3.5}] [expr {$xv - 0.5}] [expr {$yf + 4.5}]
    rect m4 [expr {$xv - 1.2}] [expr {$yf + 3.5}] [expr {1.2 - $xv}] [expr {$yf + 4.5}]
    lappend ports vtune m3 [list -50.0 [expr {$yf + 3.5}] [expr {$xv - 0.5}] [expr {$yf + 4.5}]]
    rect m3 [expr {0.5 - $xv}] [expr {$yf + 3.5}] 50.0 [expr {$yf + 4.5}]

    # gate down past the ring, then up to the base sheet; the bar is filled between two
    # poly contacts to avoid notches
    mirror m2 [expr {$xf + 4.01}] [expr {$yf + 0.005}] [expr {$xf + 5.09}] [expr {$yf + 0.295}]
    mirror m2 [expr {$xf + 4.3}] [expr {$yv - 2.4}] [expr {$xf + 4.8}] [expr {$yf + 0.1}]
    mstack 2 6 [expr {$xf + 4.05}] [expr {$yv - 2.4}] [expr {$xf + 5.05}] [expr {$yv - 1.4}]

    # SWITCHED UNITS
    # Unit columns a side, 9.7 um MIM units on an 11 um pitch from the axis outwards.
    # Each switch has an odd finger count, so that both of its nodes carry one end stripe.
    set columns {-11.9 -22.9 -33.9 -44.9}
    set bits {
        3 8 2 4.93 95 4 2
        2 4 1 4.99 47 4 1
        1 2 1 5.1 23 2 1
        0 1 1 5.33 11 2 1
    }
    set unit 9.7
    set cell [expr {$unit + 1.2}]
    set top -32.5
    set ties {}
    foreach {bit units rows wf nf pdwf pdnf} $bits {
        set left [lindex $columns [expr {min($units, 4) - 1}]]
        for {set i 0} {$i < $units} {incr i} {
            set x [lindex $columns [expr {$i % 4}]]
            set y [expr {$top - $cell - 11.0 * ($i / 4)}]
            mim bank_cs${bit}a_$i $unit $x $y
            mim bank_cs${bit}b_$i $unit [expr {-$x - $cell}] $y
        }
        set capbottom [expr {$top - $cell - 11.0 * ($rows - 1)}]

        # differential switch on the axis, pull-downs outside it
        set ys [expr {round(($capbottom - 1.05 - $wf) * 200) / 200.0}]
        set swx0 [expr {-(0.51 * $nf + 0.3) / 2.0}]
        set sw [mos bank_ms$bit sg13_lv_nmos $wf 0.13 $nf $swx0 $ys]
        set swx1 [dict get $sw x1]
        set pdx1 [expr {$swx0 - 1.0}]
        set pdx0 [expr {$pdx1 - 0.51 * $pdnf - 0.3}]
        set pd [mos bank_ms${bit}a sg13_lv_nmos $pdwf 0.13 $pdnf $pdx0 $ys]
        mos bank_ms${bit}b sg13_lv_nmos $pdwf 0.13 $pdnf [expr {-$pdx1}] $ys 1

        # bottom plates: one Metal5 plate a side over the units and its half of the switch
        set plx0 [expr {min($left, $pdx0 - 1.0)}]
        set lo [dict get $sw lo]
        set hi [dict get $sw hi]
        mirror m5 $plx0 [lindex $lo 0] -0.3 $top
        stack 3 4 [expr {$swx0 + 0.05}] [lindex $lo 0] [expr {$swx1 - 0.05}] [lindex $lo 1]
        stack 3 4 [expr {$swx0 + 0.05}] [lindex $hi 0] [expr {$swx1 - 0.05}] [lindex $hi 1]
        rect via4 [expr {$swx0 + 0.05}] [lindex $lo 0] -0.5 [lindex $lo 1]
        rect via4 0.5 [lindex $hi 0] [expr {$swx1 - 0.05}] [lindex $hi 1]
        set pdlo [dict get $pd lo]
        set pdhi [dict get $pd hi]
        mstack 3 5 [expr {$pdx0 + 0.05}] [lindex $pdlo 0] [expr {$pdx1 - 0.05}] [lindex $pdlo 1]

        # pull-down sources down to the tie
        mirror m3 [expr {$pdx0 - 0.8}] [lindex $pdhi 0] [expr {$pdx0 + 0.05}] [lindex $pdhi 1]
        mirror m3 [expr {$pdx0 - 0.8}] [expr {$ys - 2.0}] [expr {$pdx0 - 0.4}] [lindex $pdhi 1]

        # gate line b_k on Metal4 under the switch
        # The generator's gate bars are notched between contacts and too small on one
        # finger, so they are filled out to full height.
        set gbot [dict get $sw gbot]
        rect m2 [expr {$swx0 + 0.15}] [lindex $gbot 0] [expr {$swx1 - 0.15}] [lindex $gbot 1]
        foreach bar [list [dict get $pd gbot] [dict get $pd gtop]] {
            mirror m2 [expr {$pdx0 + 0.15}] [lindex $bar 0] [expr {$pdx1 - 0.15}] [lindex $bar 1]
        }
        foreach xs [list [expr {$swx0 + 0.15}] -0.25 [expr {$swx1 - 0.65}] \
                [expr {$pdx0 + 0.15}] [expr {-$pdx0 - 0.65}]] {
            rect m2 $xs [expr {$ys - 1.0}] [expr {$xs + 0.5}] [expr {$ys + 0.1}]
            stack 2 4 $xs [expr {$ys - 1.0}] [expr {$xs + 0.5}] [expr {$ys - 0.5}]
        }
        # the line runs to both edges, so each base sheet sees the same length of it
        rect m4 -48.2 [expr {$ys - 1.0}] 48.2 [expr {$ys - 0.5}]
        mirror via3 -48.2 [expr {$ys - 1.0}] -47.7 [expr {$ys - 0.5}]
        lappend ports b$bit m3 [list -50.0 [expr {$ys - 1.0}] -47.7 [expr {$ys - 0.5}]]
        rect m3 47.7 [expr {$ys - 1.0}] 50.0 [expr {$ys - 0.5}]

        # substrate tie under the row
        set ty0 [expr {$ys - 2.0}]
        set ty1 [expr {$ys - 1.4}]
        tap p -49.5 $ty0 49.5 $ty1
        stack 1 3 -49.5 $ty0 49.5 $ty1
        lappend ties $ty0 $ty1

        set top [expr {$ty0 - 0.8}]
        set bottom $capbottom
    }

    # vss spines joining the ties
    mirror m2 -49.5 [lindex $ties end-1] -48.5 [lindex $ties 1]
    lappend ports vss m3 [list -50.0 [lindex $ties 0] -49.0 [lindex $ties 1]]
    rect m3 49.0 [lindex $ties 0] 50.0 [lindex $ties 1]

    mirror m6 -49.0 $bottom -1.0 -3.0

    # PORTS
    foreach {name layer area} $ports {
        if {$pins} {
            pin $name $layer {*}$area
        } else {
            rect $layer {*}$area
        }
    }
    return $ports
}
