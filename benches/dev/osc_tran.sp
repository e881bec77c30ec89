oscillator transient at one code
.include spice/osc.spice
.include benches/loads/divider_input.spice
.param vbbv={vdd-0.05}
.param tn=0.4466 code=0 vt=1.2
Vcc vcc 0 {vdd}
Vbb vbb 0 {vbbv}
Vtn ntail 0 {tn}
Vt vtune 0 {vt}
Vb0 b0 0 {vdd*(code-2*floor(code/2))}
Vb1 b1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vb2 b2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vb3 b3 0 {vdd*floor(code/8)}
Xosc cp cn bp bn vtune b0 b1 b2 b3 ntail vbb vcc 0 osc
* buffer input stand-in
Cbufp cp 0 15f
Cbufn cn 0 15f
Rbufp cp 0 5k
Rbufn cn 0 5k
Xdiv bp bn vcc 0 divider_input
.ic v(bp)={vbbv+0.08} v(bn)={vbbv-0.08}
.control
set num_threads=1
save v(bp) v(bn) v(cp) v(cn) v(xosc.emitter)
tran 0.25p 4n 0 0.5p
linearize v(bp) v(bn) v(cp) v(cn) v(xosc.emitter)
wrdata osc_tran.txt v(bp) v(bn) v(cp) v(cn) v(xosc.emitter)
meas tran vcmax max v(cp) from=3n to=4n
meas tran vcmin min v(cp) from=3n to=4n
meas tran vbmax max v(bp) from=3n to=4n
meas tran vemin min v(xosc.emitter) from=3n to=4n
echo "vcmax = $&vcmax"
echo "vcmin = $&vcmin"
echo "vbmax = $&vbmax"
echo "vemin = $&vemin"
.endc
.end
