# Oscillator core, drawn from the kit's generators. Run from build/layout by `make layout`.
# Wires that carry the tail current (8 mA) take 1 mA per um of Metal1 to Metal5 width and
# 3 mA per um of TopMetal1. These are our own conservative figures: the kit's current-density
# rules were not checked.
set here [file dirname [file normalize [info script]]]
source $here/lib.tcl
source $here/upper.tcl
source $here/bank_block.tcl
source $here/tail_block.tcl

gds readonly true
gds read npn13g2_nx10.gds

# BLOCKS
# Each is drawn with its top edge at y = 0 and placed below the pair row.
set bank_top -4.8
set tail_top -127.0
load bank
set bank_ports [bank_block 0]
save bank
load tail
tail_block 0
save tail

load osc_core
box 0 0 0 0
getcell bank child 0 0 parent 0um ${bank_top}um
box 0 0 0 0
getcell tail child 0 0 parent 0um ${tail_top}um

pair_row
primary_bank
lassign [steering] en_column dbase_column

# B AND VSS LINES ABOVE THE BANK
foreach name {b0 b1 b2 b3 vss} {
    lassign [line_y $name] y0 y1
    rect m3 -60.0 $y0 60.0 $y1
}

# VCC
# Dummy collectors rise on both sides and meet above the lines; the left riser also feeds the n-tap row.
mirror m4 47.0 1.9 48.5 37.0
mirror via3 47.0 1.9 48.5 2.9
rect m4 -48.5 36.0 48.5 37.0
rect m4 -48.5 36.0 -47.0 53.0
rect m1 -48.5 52.0 -46.9 53.0
stack 1 4 -48.5 52.0 -47.5 53.0

# steering ties: p-tap row down to the vss line
stack 1 3 -47.0 37.0 -46.5 38.0
lassign [line_y vss] v0 v1
rect m3 -47.0 $v0 -46.5 38.0

# dbase: from the last inverter over the steering and down both edges to the dummies'
# bases, so that it passes both halves alike
lassign $dbase_column dx0 dy0 dx1 dy1
rect m4 $dx0 $dy1 $dx1 55.0
rect via3 $dx0 54.5 $dx1 55.0
rect m3 -50.0 54.5 50.0 55.0
mirror via2 -50.0 54.5 -49.6 55.0
mirror m2 -50.0 -4.3 -49.6 55.0

# TRUNKS
# Metal4 down both edges; the lines above the bank and the blocks' Metal3 stubs meet them.
# The right-hand trunks mirror the left ones, so that both base sheets see the same lines.
set trunks {b0 -51.5 b1 -52.5 b2 -53.5 b3 -54.5 ntail -55.5 vtune -56.5 vss -58.5}
proc trunk_x {name} {
    global trunks
    return [dict get $trunks $name]
}
# stubs at x = -50: name, block top, y0 and y1 in the block's frame
set stubs [list \
    b0 $tail_top -1.605 -1.005  b1 $tail_top -56.955 -56.355  b2 $tail_top -58.165 -57.565 \
    b3 $tail_top -113.515 -112.915  ntail $tail_top -115.925 -115.325]
foreach {name layer area} $bank_ports {
    if {[lindex $area 0] == -50.0} {lappend stubs $name $bank_top [lindex $area 1] [lindex $area 3]}
}
set lowest 36.0
foreach {name top y0 y1} $stubs {
    set y0 [expr {$top + $y0}]
    set y1 [expr {$top + $y1}]
    set x [trunk_x $name]
    mirror m3 [expr {$x - 0.1}] $y0 -49.9 $y1
    mirror via3 $x $y0 [expr {$x + 0.5}] $y1
    set lowest [expr {min($lowest, $y0)}]
}
foreach {name x} $trunks {
    if {$name ne "vss"} {mirror m4 $x [expr {$lowest - 0.5}] [expr {$x + 0.5}] 36.0}
}
foreach name {b0 b1 b2 b3 vss} {
    lassign [line_y $name] y0 y1
    set x [trunk_x $name]
    mirror via3 $x $y0 [expr {$x + 0.5}] $y1
}

# vss trunk down to the tail's bus, which carries the tail current to the vss port
set bus0 [expr {$tail_top - 133.66}]
set bus1 [expr {$tail_top - 127.66}]
set x [trunk_x vss]
mirror m4 $x [expr {$bus0 + 0.5}] [expr {$x + 1.0}] 36.0
mirror m3 $x [expr {$bus0 + 0.5}] -49.9 [expr {$bus0 + 2.5}]
mirror via3 $x [expr {$bus0 + 0.5}] [expr {$x + 1.0}] [expr {$bus0 + 2.5}]

# PORTS
lassign [span $pair_x] p0 p1
pin cp m6 [expr {-$p1 - 0.05}] 1.5 [expr {-$p1 + 2.0}] 4.5
pin cn m6 [expr {$p1 - 2.0}] 1.5 [expr {$p1 + 0.05}] 4.5
pin bp m6 [expr {-$p1 + 0.1}] -5.8 [expr {-$p1 + 2.0}] -3.5
pin bn m6 [expr {$p1 - 2.0}] -5.8 [expr {$p1 - 0.1}] -3.5
pin emitter m3 -1.0 -0.785 1.0 0.77
pin en m2 {*}$en_column
pin vcc m4 -10.0 36.0 10.0 37.0
foreach {name x} $trunks {
    if {$name ne "vss"} {pin $name m4 $x 35.0 [expr {$x + 0.5}] 36.0}
}
pin vss m4 -10.0 [expr {$bus0 + 0.5}] 10.0 [expr {$bus1 - 0.5}]
pin tail_drain m6 -3.0 [expr {$tail_top - 1.0}] 3.0 $tail_top

save osc_core
gds write osc_core.gds
quit -noprompt
