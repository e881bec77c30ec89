oscillator steering with an ideal vbb
.include spice/osc.spice
.include benches/loads/mixer_quad.spice
.include benches/loads/divider_input.spice


* SUPPLIES AND FEEDS
Vcc vcc 0 {vdd}
Vbbo vbbo 0 {vdd-drop}
Iref 0 iref dc 100u
Rref iref 0 100k
Ven en_src 0 pwl(0 0 0.1n 0 0.15n {vdd*enon})
Ren en_src en 50
Vb0 b0 0 {vdd*(bank-2*floor(bank/2))}
Vb1 b1 0 {vdd*(floor(bank/2)-2*floor(bank/4))}
Vb2 b2 0 {vdd*(floor(bank/4)-2*floor(bank/8))}
Vb3 b3 0 {vdd*floor(bank/8)}
Vt vtune 0 {vdd/2}
Vgain gain_src 0 {vdd}
Rgain0 gain_src g0 50
Rgain1 gain_src g1 50
Rgain2 gain_src g2 50

* CIRCUIT
* the oscillator takes the ideal vbb, the buffer and driver the bias network's own
Xbias iref vcc ntail nbuf ndrv ndet vbb vcas vdb vref vlo_cm vcc 0 bias
Vct vcc vct 0
Xosc cp cn bp bn vtune b0 b1 b2 b3 ntail en vbbo vct vcc 0 osc
Xbuf cp cn dp dn vbb nbuf vcas vcc 0 buffer
Xdrv dp dn lop lon vlo_cm g0 g1 g2 ndrv vcc 0 driver
Xquad lop lon 0 mixer_quad
Xdiv bp bn vcc 0 divider_input

* KICK
Ikp 0 cp pulse(0 {kick} 0.1n 1p 1p 10p 1)
Ikn cn 0 pulse(0 {kick} 0.1n 1p 1p 10p 1)

.control
set num_threads=1
save v(bp) v(bn) v(cp) v(cn) v(xosc.emitter) i(vct) i(vcc)
tran 1p 4n 0 1p
rusage totcputime
let vc = abs(v(cp) - v(cn))
let vb = v(bp) - v(bn)
let vce1 = v(cp) - v(xosc.emitter)
let vce2 = v(cn) - v(xosc.emitter)
let ipair = i(vct)
meas tran kick_early max vc from=0.15n to=0.4n
meas tran kick_late max vc from=3.5n to=4n
meas tran ipair_standby avg ipair from=0.01n to=0.1n
meas tran ipair_final avg ipair from=3n to=4n
meas tran vce1_min min vce1 from=3n to=4n
meas tran vce2_min min vce2 from=3n to=4n
meas tran vb_max max vb from=3n to=4n
meas tran vce1_from_en min vce1 from=0.1n to=4n
meas tran vce2_from_en min vce2 from=0.1n to=4n
meas tran ten_periods trig vb val=0 rise=1 td=3n targ vb val=0 rise=11 td=3n
.endc
.end
