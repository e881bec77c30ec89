# DRAWING HELPERS
# Coordinates in um. The differential axis is x = 0; "mirror" draws a box and its image across it.

proc rect {layer x0 y0 x1 y1} {
    if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc mirror {layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    rect $layer [expr {-$x1}] $y0 [expr {-$x0}] $y1
}

proc pin {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name FreeSans 0.2 0 0 0 c $layer
    port make
}

# A substrate (p) or well (n) tap: diffusion over the box, contacts 0.1 um inside it
proc tap {kind x0 y0 x1 y1} {
    if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    rect ${kind}subdiff $x0 $y0 $x1 $y1
    rect ${kind}subdiffcont [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}]
}

# metals lo..hi and the vias between them over one box
set metals {m1 m2 m3 m4 m5 m6 m7}
set vias {via1 via2 via3 via4 via5 via6}
proc stack {lo hi x0 y0 x1 y1} {
    global metals vias
    for {set i $lo} {$i <= $hi} {incr i} {
        rect [lindex $metals [expr {$i - 1}]] $x0 $y0 $x1 $y1
    }
    for {set i $lo} {$i < $hi} {incr i} {
        rect [lindex $vias [expr {$i - 1}]] $x0 $y0 $x1 $y1
    }
}
proc mstack {lo hi x0 y0 x1 y1} {
    stack $lo $hi $x0 $y0 $x1 $y1
    stack $lo $hi [expr {-$x1}] $y0 [expr {-$x0}] $y1
}

# MOS DEVICE
# The generator's source vias reach Metal2 in the lower 30% of the even stripes (counted
# from the left) and its drain vias in the upper 30% of the odd ones, so the two combs
# overlap only on Metal1: full-height Metal2 on both would add about 150 fF across the
# largest bank switch. Metal2 and Metal3 bars in the lower band strap the even stripes and
# two in the upper band the odd ones, across the whole device width; the gate is the
# generator's Metal2 bars at the top and bottom. flip turns the device over in place, so
# a device and its mirror image are strapped alike.
proc mos {name model wf l nf x y {flip 0}} {
    # under 2 um the partial vias crowd the bars: full-height Metal2 and Metal3 bars only
    set split [expr {$wf >= 2.0}]
    set vias [expr {$split ? {-30 +30} : {100 100}}]
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::$model $name w $wf l $l nf $nf guard 0 conn_gates 1 \
        viasrc [lindex $vias 0] viadrn [lindex $vias 1] topc 1 botc 1
    if {$flip} {
        select cell $name
        sideways
        select clear
    }
    set pitch [expr {0.38 + $l}]
    set width [expr {$pitch * $nf + 0.3}]
    # a pmos cell carries its n-well 0.31 um beyond the diffusion on each side
    set well [expr {[string match *pmos $model] ? 0.31 : 0.0}]
    set x [expr {$x + $well}]
    set band [expr {min(0.25 * $wf, 3.0, ($wf - 0.56) / 2.0)}]
    if {$band < 0.2} {error "mos $name: a finger of $wf um leaves no room for two Metal3 bars"}
    set lo [list [expr {$y + 0.55}] [expr {$y + 0.55 + $band}]]
    set hi [list [expr {$y + $wf + 0.2 - $band}] [expr {$y + $wf + 0.2}]]
    for {set k 0} {$k <= $nf} {incr k} {
        set xc [expr {$x + 0.15 + $pitch * $k}]
        set parity [expr {($flip ? $nf - $k : $k) % 2}]
        set yy [expr {$parity ? $hi : $lo}]
        rect via2 [expr {$xc - 0.1}] [lindex $yy 0] [expr {$xc + 0.1}] [lindex $yy 1]
    }
    if {$split} {
        rect m2 [expr {$x - 0.05}] [lindex $lo 0] [expr {$x + $width + 0.05}] [lindex $lo 1]
        rect m2 [expr {$x - 0.05}] [lindex $hi 0] [expr {$x + $width + 0.05}] [lindex $hi 1]
    }
    rect m3 [expr {$x - 0.05}] [lindex $lo 0] [expr {$x + $width + 0.05}] [lindex $lo 1]
    rect m3 [expr {$x - 0.05}] [lindex $hi 0] [expr {$x + $width + 0.05}] [lindex $hi 1]
    # the generator's gate bars are notched around their vias: fill them
    rect m2 [expr {$x + 0.1}] [expr {$y + 0.005}] [expr {$x + $width - 0.1}] [expr {$y + 0.295}]
    rect m2 [expr {$x + 0.1}] [expr {$y + $wf + 0.445}] [expr {$x + $width - 0.1}] [expr {$y + $wf + 0.735}]
    return [dict create x0 [expr {$x - $well}] x1 [expr {$x + $width + $well}] y0 $y y1 [expr {$y + $wf + 0.74}] \
        lo $lo hi $hi gbot [list [expr {$y + 0.005}] [expr {$y + 0.295}]] \
        gtop [list [expr {$y + $wf + 0.445}] [expr {$y + $wf + 0.735}]]]
}

# MIM CAPACITOR
# The cell is the Metal5 bottom plate, 0.6 um around the MIM; the top plate is TopMetal1,
# at least 1.64 um wide, centred. A unit under 2 um keeps its TopVia1 only with no surround.
proc mim {name w x y} {
    box ${x}um ${y}um ${x}um ${y}um
    set surround [expr {$w < 2.0 ? 0.0 : 0.2}]
    magic::gencell sg13g2::cap_cmim $name w $w l $w lmin 1.14 wmin 1.14 cap_surround $surround
    set size [expr {$w + 1.2}]
    set top [expr {max($w - 2 * $surround, 1.64)}]
    set c [expr {$size / 2.0}]
    return [dict create x0 $x y0 $y x1 [expr {$x + $size}] y1 [expr {$y + $size}] \
        tx0 [expr {$x + $c - $top / 2.0}] ty0 [expr {$y + $c - $top / 2.0}] \
        tx1 [expr {$x + $c + $top / 2.0}] ty1 [expr {$y + $c + $top / 2.0}]]
}
