oscillator at one code with a 15 fF stand-in for the buffer input
.include spice/osc.spice
.include benches/loads/divider_input.spice
.include benches/loads/mixer_quad.spice
.param code=6 vt=0
Vcc vcc 0 {vdd}
Vb0 b0 0 {vdd*(code-2*floor(code/2))}
Vb1 b1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vb2 b2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vb3 b3 0 {vdd*floor(code/8)}
Vt vtune 0 {vt}

* BIAS
Iref 0 iref dc 100u
Rref iref 0 100k
Ven en_src 0 {vdd}
Ren en_src en 50
Xbias iref en ntail nbuf ndrv ndet vbb vcas vdb vref vlo_cm vcc 0 bias

Xosc cp cn bp bn vtune b0 b1 b2 b3 ntail en vbb vcc vcc 0 osc
Xdiv bp bn vcc 0 divider_input

* BUFFER INPUTS HELD AT VCC, DRIVER AT CODE 7, QUAD
Xbuf vcc vcc dp dn vbb nbuf vcas vcc 0 buffer
Vgain gain_src 0 {vdd}
Rgain0 gain_src g0 50
Rgain1 gain_src g1 50
Rgain2 gain_src g2 50
Xdrv dp dn lop lon vlo_cm g0 g1 g2 ndrv vcc 0 driver
Xquad lop lon 0 mixer_quad

* STAND-IN LOAD
Cstp cp 0 15f
Cstn cn 0 15f
Rstp cp vcc 5k
Rstn cn vcc 5k
.ic v(bp)={vdd-0.05+0.11} v(bn)={vdd-0.05-0.11} v(cp)={vdd-0.3} v(cn)={vdd+0.3}
.control
set num_threads=1
save v(bp) v(bn) v(cp) v(cn) v(lop) v(lon)
tran 0.25p 1.2n 0 0.5p
linearize
let vc = v(cp) - v(cn)
let vlo = v(lop) - v(lon)
set wr_vecnames
set wr_singlescale
wrdata buffer_tran.txt v(bp) v(bn) vc vlo
.endc
.end
