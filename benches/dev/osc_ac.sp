oscillator tank impedance with the tail off
.include spice/osc.spice
.param vbbv={vdd-0.05}
.param code=15 vt=0 tn=0
Vcc vcc 0 {vdd}
Vbb vbb 0 {vbbv}
Vtn ntail 0 {tn}
Vt vtune 0 {vt}
Vb0 b0 0 {vdd*(code-2*floor(code/2))}
Vb1 b1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vb2 b2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vb3 b3 0 {vdd*floor(code/8)}
Xosc cp cn bp bn vtune b0 b1 b2 b3 ntail vbb vcc 0 osc
Iin cn cp dc 0 ac 1
.control
set num_threads=1
ac dec 2000 5g 100g
let zp=mag(v(cp)-v(cn))
meas ac f1 max_at zp from=5g to=35g
meas ac z1 max zp from=5g to=35g
meas ac f3 max_at zp from=35g to=100g
meas ac z3 max zp from=35g to=100g
echo "f1 = $&f1"
echo "f3 = $&f3"
echo "z1 = $&z1"
echo "z3 = $&z3"
.endc
.end
