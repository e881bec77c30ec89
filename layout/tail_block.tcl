# TAIL BLOCK
# Drawn below y = 0. The segment pairs form a column on the axis with the tail halves
# below it and the bypass caps beside its top rows.
proc tail_block {{pins 1}} {
    set l 0.13
    set pitch [expr {0.38 + $l}]

    # COLUMN OF ROWS
    # t0 and t2 put the switch above the mirror, t1 and t3 the reverse, so the vss and
    # tail_drain bands of neighbouring pairs face each other and are shared. The
    # 1.8 um gaps hold the substrate ties.
    set rows {
        t0s 12 0.0 Mt0s
        t0  12 0.6 Mt0
        t1  24 1.8 Mt1
        t1s 24 0.6 Mt1s
        t2s 48 0.6 Mt2s
        t2  48 0.6 Mt2
        t3  96 1.8 Mt3
        t3s 96 0.6 Mt3s
    }
    set top -1.0
    foreach {key nf gap inst} $rows {
        set width [expr {$pitch * $nf + 0.3}]
        set y [expr {$top - $gap - 13.24}]
        set dev($key) [mos $inst sg13_lv_nmos 12.5 $l $nf [expr {-$width / 2.0}] $y]
        set top $y
    }

    # TAIL HALVES
    # The 1.8 um gap above them holds a substrate tie, as the tie rows above do.
    set width [expr {$pitch * 65 + 0.3}]
    set yh [expr {$top - 1.8 - 11.74}]
    set half [mos Mtaila sg13_lv_nmos 11 $l 65 [expr {-0.5 - $width}] $yh]
    mos Mtailb sg13_lv_nmos 11 $l 65 0.5 $yh 1

    # Metal3 band of a device
    set band {{d which} {
        set b [dict get $d $which]
        list [expr {[dict get $d x0] + 0.05}] [lindex $b 0] [expr {[dict get $d x1] - 0.05}] [lindex $b 1]
    }}

    # LOCAL NODES t0..t3
    foreach {upper lower} {t0s t0 t1 t1s t2s t2 t3 t3s} {
        set u $dev($upper)
        set d $dev($lower)
        rect m3 [expr {[dict get $d x0] + 0.05}] [lindex [dict get $d hi] 0] \
            [expr {[dict get $d x1] - 0.05}] [lindex [dict get $u lo] 1]
    }

    # TAIL_DRAIN BANDS
    # shared bands, merged over the narrower row
    set d $dev(t1s)
    rect m3 [expr {[dict get $d x0] + 0.05}] [lindex [dict get $dev(t2s) hi] 0] \
        [expr {[dict get $d x1] - 0.05}] [lindex [dict get $d lo] 1]
    set d $dev(t3s)
    rect m3 [expr {[dict get $d x0] + 0.05}] [lindex [dict get $half hi] 0] \
        [expr {[dict get $d x1] - 0.05}] [lindex [dict get $d lo] 1]

    # VSS BANDS WITH SUBSTRATE TIES
    # Every part of the N+ diffusion lies within 20 um of a substrate tie (LU.b). A tie row
    # spans the wider of its two rows; Metal1 rails at |x| = 14 to 14.8 join the t0/t1 and
    # t2/t3 rows past the ends of t1s and t2s, whose middles are 24 um from either row.
    # Metal2 and Metal3 stay within the vss band, clear of the gate lines beside the column.
    set rail 14.0
    foreach {upper lower} {t0 t1 t2 t3} {
        set u $dev($upper)
        set d $dev($lower)
        set x1 [expr {[dict get $u x1] - 0.05}]
        rect m3 [expr {-$x1}] [lindex [dict get $d hi] 0] $x1 [lindex [dict get $u lo] 1]
        set y0 [expr {[dict get $d y1] + 0.5}]
        set y1 [expr {[dict get $u y0] - 0.5}]
        set xt [expr {$x1 - 0.15}]
        set xw [expr {max([dict get $d x1] - 0.6, $rail + 0.8)}]
        tap p [expr {-$xw}] $y0 $xw $y1
        stack 1 3 [expr {0.1 - $xt}] [expr {$y0 + 0.1}] [expr {$xt - 0.1}] [expr {$y1 - 0.1}]
    }
    # from the t2/t3 tie's bottom to the t0/t1 tie's top
    set bot0 [expr {[dict get $dev(t3) y1] + 0.5}]
    set top1 [expr {[dict get $dev(t0) y0] - 0.5}]
    foreach x [list $rail [expr {-$rail - 0.8}]] {
        tap p $x $bot0 [expr {$x + 0.8}] $top1
    }

    # The t3s/halves tie lies under the tail_drain band, so it reaches vss by Metal1 rails
    # down both sides of the halves to the bus's tie.
    set hrail [expr {0.5 - [dict get $half x0]}]
    set y0 [expr {[dict get $half y1] + 0.5}]
    set y1 [expr {[dict get $dev(t3s) y0] - 0.5}]
    set xw [expr {$hrail + 0.8}]
    tap p [expr {-$xw}] $y0 $xw $y1
    tap p $hrail [expr {$yh - 2.6}] $xw $y1
    tap p [expr {-$xw}] [expr {$yh - 2.6}] [expr {-$hrail}] $y1

    # VSS BUS
    # Metal3 and Metal4, 6 um each, with a substrate tie under the tail halves
    set bus0 [expr {$yh - 6.6}]
    set bus1 [expr {$yh - 0.6}]
    stack 3 4 -50 $bus0 50 $bus1
    tap p -49.5 [expr {$yh - 2.6}] 49.5 [expr {$yh - 1.0}]
    stack 1 3 -49.4 [expr {$yh - 2.5}] 49.4 [expr {$yh - 1.1}]
    set hx [expr {[dict get $half x0] + 0.05}]
    rect m3 $hx $bus1 [expr {-$hx}] [lindex [dict get $half lo] 1]

    # VSS STRAPS
    # Metal4 straps from the t0/t1 band down to the bus; tail_drain climbs to
    # TopMetal1 between them.
    set straps {-9 -4.5 0 4.5 9}
    set strap0 [lindex [dict get $dev(t0) lo] 1]
    set vssbands [list \
        [list [lindex [dict get $dev(t1) hi] 0] [lindex [dict get $dev(t0) lo] 1] [expr {[dict get $dev(t0) x1] - 0.05}]] \
        [list [lindex [dict get $dev(t3) hi] 0] [lindex [dict get $dev(t2) lo] 1] [expr {[dict get $dev(t2) x1] - 0.05}]] \
        [list $bus0 [lindex [dict get $half lo] 1] [expr {-$hx}]]]
    foreach c $straps {
        set s0 [expr {$c - 1.0}]
        set s1 [expr {$c + 1.0}]
        rect m4 $s0 $bus0 $s1 $strap0
        foreach b $vssbands {
            lassign $b y0 y1 xe
            set v0 [expr {max($s0, -$xe) + 0.1}]
            set v1 [expr {min($s1, $xe) - 0.1}]
            if {$v1 - $v0 >= 0.5} {
                rect via3 $v0 [expr {$y0 + 0.1}] $v1 [expr {$y1 - 0.1}]
            }
        }
    }

    # TAIL_DRAIN TO TOPMETAL1
    set tdbands [list \
        [list {*}[apply $band $dev(t0s) hi] 0] \
        [list {*}[apply $band $dev(t1s) lo] 1] \
        [list {*}[apply $band $dev(t2s) hi] 1] \
        [list {*}[apply $band $dev(t3s) lo] 1] \
        [list {*}[apply $band $half hi] 1]]
    lassign [apply $band $half hi] x0 y0 x1 y1
    lappend tdbands [list [expr {-$x1}] $y0 [expr {-$x0}] $y1 1]
    foreach b $tdbands {
        lassign $b x0 y0 x1 y1 keep
        set cuts [list $x0]
        if {$keep} {
            foreach c $straps {
                set k0 [expr {$c - 1.3}]
                set k1 [expr {$c + 1.3}]
                if {$k1 <= $x0 || $k0 >= $x1} continue
                lappend cuts $k0 $k1
            }
        }
        lappend cuts $x1
        foreach {a z} $cuts {
            set a [expr {max($a, $x0)}]
            set z [expr {min($z, $x1)}]
            if {$z - $a >= 1.2} {
                stack 3 6 $a $y0 $z $y1
            }
        }
    }
    set tm [expr {[lindex [dict get $half hi] 0] - 0.5}]
    rect m6 -14.5 $tm 14.5 -1.0
    # the sheet over the halves reaches up over the t3s band, which is wider than the column
    rect m6 [expr {$hx - 0.5}] $tm [expr {0.5 - $hx}] [expr {[lindex [dict get $dev(t3s) lo] 1] + 0.5}]
    if {$pins} {
        pin tail_drain m6 -3 -1.0 3 0
    } else {
        rect m6 -3 -1.0 3 0
    }

    # BYPASS CAPS
    # Bottom plates join the vss straps by a Metal5 bar in the t0/t1 gap
    mim Ctaila 25.75 -40.45 -40.45
    mim Ctailb 25.75 13.5 -40.45
    set g0 [expr {[dict get $dev(t1) y1] + 0.2}]
    set g1 [expr {[dict get $dev(t0) y0] - 0.2}]
    rect m5 -14.0 $g0 14.0 $g1
    foreach c $straps {
        rect via4 [expr {$c - 0.9}] [expr {$g0 + 0.1}] [expr {$c + 0.9}] [expr {$g1 - 0.1}]
    }

    # GATES
    # Each gate leaves by a Metal2 stub on the left; the mirror gates meet on a
    # Metal4 ntail spine just outside the left tail half.
    set gates {
        t0s gtop b0
        t0 gbot ntail
        t1 gtop ntail
        t1s gbot b1
        t2s gtop b2
        t2 gbot ntail
        t3 gtop ntail
        t3s gbot b3
    }
    set dev(tail) $half
    lappend gates tail gtop ntail
    set spine0 [expr {[dict get $half x0] - 0.9}]
    set spine1 [expr {[dict get $half x0] - 0.3}]
    foreach {key bar net} $gates {
        set d $dev($key)
        lassign [dict get $d $bar] b0 b1
        set x0 [dict get $d x0]
        rect m2 [expr {$x0 - 0.9}] [expr {$b0 + 0.045}] [expr {$x0 + 0.3}] [expr {$b1 - 0.045}]
        if {$bar eq "gbot"} {
            set p0 $b0
            set p1 [expr {$b0 + 0.6}]
        } else {
            set p0 [expr {$b1 - 0.6}]
            set p1 $b1
        }
        stack 2 3 [expr {$x0 - 0.9}] $p0 [expr {$x0 - 0.3}] $p1
        if {$net eq "ntail" && $key ne "tail"} {
            rect m3 $spine0 $p0 [expr {$x0 - 0.3}] $p1
            rect via3 $spine0 $p0 $spine1 $p1
        } else {
            # the gate leaves on both sides, so the trunks on both edges reach it
            rect m2 [expr {-$x0 - 0.3}] [expr {$b0 + 0.045}] [expr {-$x0 + 0.9}] [expr {$b1 - 0.045}]
            stack 2 3 [expr {-$x0 + 0.3}] $p0 [expr {-$x0 + 0.9}] $p1
            rect m3 -50 $p0 [expr {$x0 - 0.3}] $p1
            rect m3 [expr {-$x0 + 0.3}] $p0 50 $p1
            if {$pins} {
                pin $net m3 -50 $p0 -49.6 $p1
            }
        }
        if {$key eq "tail"} {
            rect via3 $spine0 $p0 $spine1 $p1
            set spinebot $p0
        }
        if {$key eq "t0"} {
            set spinetop $p1
        }
    }
    rect m4 $spine0 $spinebot $spine1 $spinetop
    lassign [dict get $half gtop] b0 b1
    rect m2 -0.8 [expr {$b0 + 0.045}] 0.8 [expr {$b1 - 0.045}]

    if {$pins} {
        pin vss m3 -50 $bus0 -49 $bus1
    }
}
