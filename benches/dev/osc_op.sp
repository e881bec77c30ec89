oscillator tail current against ntail
.include spice/osc.spice
.include benches/loads/divider_input.spice
.param vbbv={vdd-0.05}
Vcc vcc 0 {vdd}
Vbb vbb 0 {vbbv}
Vtn ntail 0 0.5
Vt vtune 0 0
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0
Xosc cp cn bp bn vtune b0 b1 b2 b3 ntail vbb vcc 0 osc
.control
set num_threads=1
dc Vtn 0.35 0.7 0.025
let itail=-i(vcc)
print itail v(xosc.emitter) v(xosc.tail_drain)
.endc
.end
