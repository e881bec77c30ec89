# Oscillator core, drawn from the kit's generators. Run from build/layout by `make layout`.
set here [file dirname [file normalize [info script]]]
source $here/lib.tcl
source $here/upper.tcl
foreach block {bank_block tail_block} {
    if {[file exists $here/$block.tcl]} {source $here/$block.tcl}
}

gds readonly true
gds read npn13g2_nx10.gds
load osc_core

pair_row
primary_bank
lassign [steering] en_column dbase_column

# B AND VSS LINES ABOVE THE BANK
foreach name {b0 b1 b2 b3 vss} {
    lassign [line_y $name] y0 y1
    rect m3 -60.0 $y0 25.0 $y1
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

# dbase: from the last inverter over the steering and down the left edge
lassign $dbase_column dx0 dy0 dx1 dy1
rect m4 $dx0 $dy1 $dx1 55.0
rect via3 $dx0 54.5 $dx1 55.0
rect m3 -50.0 54.5 $dx1 55.0
rect via2 -50.0 54.5 -49.6 55.0
rect m2 -50.0 -3.1 -49.6 55.0

# TRUNKS
# Metal4 down the left edge; the lines above the bank and the blocks' Metal3 stubs meet them.
set trunks {b0 -51.5 b1 -52.5 b2 -53.5 b3 -54.5 ntail -55.5 vtune -56.5 vss -58.0}
proc trunk_x {name} {
    global trunks
    return [dict get $trunks $name]
}
set bottom -3.5
if {[info procs bank_block] ne ""} {set bottom -200.0}
foreach {name x} $trunks {
    rect m4 $x $bottom [expr {$x + 0.5}] 36.0
}
foreach name {b0 b1 b2 b3 vss} {
    lassign [line_y $name] y0 y1
    set x [trunk_x $name]
    rect via3 $x $y0 [expr {$x + 0.5}] $y1
}

# PORTS
lassign [span $pair_x] p0 p1
pin cp m6 [expr {-$p1 - 0.05}] 0.9 [expr {-$p1 + 2.0}] 3.9
pin cn m6 [expr {$p1 - 2.0}] 0.9 [expr {$p1 + 0.05}] 3.9
pin bp m6 [expr {-$p1 + 0.1}] -5.8 [expr {-$p1 + 2.0}] -3.5
pin bn m6 [expr {$p1 - 2.0}] -5.8 [expr {$p1 - 0.1}] -3.5
pin emitter m3 -1.0 -0.785 1.0 0.77
pin en m2 {*}$en_column
pin vcc m4 -10.0 36.0 10.0 37.0
foreach {name x} $trunks {
    pin $name m4 $x 35.0 [expr {$x + 0.5}] 36.0
}

save osc_core
gds write osc_core.gds
quit -noprompt
