oscillator start-up from enable with a 1 mV kick
.include spice/osc.spice
.include benches/loads/mixer_quad.spice
.include benches/loads/divider_input.spice

* SUPPLIES AND BENCH FEEDS
Vcc vcc 0 {vdd}
Iref 0 iref dc 100u
Rref iref 0 100k
Ven en_src 0 pwl(0 0 0.1n 0 0.15n {vdd})
Ren en_src en 50

* BANK
Vb0 b0 0 {vdd*(bank-2*floor(bank/2))}
Vb1 b1 0 {vdd*(floor(bank/2)-2*floor(bank/4))}
Vb2 b2 0 {vdd*(floor(bank/4)-2*floor(bank/8))}
Vb3 b3 0 {vdd*floor(bank/8)}
Vt vtune 0 {vdd/2}

* GAIN CODE 7
Vgain gain_src 0 {vdd}
Rgain0 gain_src g0 50
Rgain1 gain_src g1 50
Rgain2 gain_src g2 50

* CIRCUIT
* The bias network's en is held high, so every line is up from the operating point and only
* the oscillator's steering sees the bench's en.
Xbias iref vcc ntail nbuf ndrv ndet vbb vcas vdb vref vlo_cm vcc 0 bias
* Vct reads the pair's own current at the primary center tap. Vosc reads the dummies' collectors
* and the en inverters, which draw only while they switch.
Vct vcc vct 0
Vosc vcc vcc_osc 0
Xosc cp cn bp bn vtune b0 b1 b2 b3 ntail en vbb vct vcc_osc 0 osc
Xbuf cp cn dp dn vbb nbuf vcas vcc 0 buffer
Xdrv dp dn lop lon vlo_cm g0 g1 g2 ndrv vcc 0 driver
Xquad lop lon 0 mixer_quad
Xdiv bp bn vcc 0 divider_input

* KICK
* +-16 uA for 10 ps into the collectors at enable, about 1 mV differential. The second
* transient reverses both sources.
Ikp 0 cp pulse(0 16u 0.1n 1p 1p 10p 1)
Ikn cn 0 pulse(0 16u 0.1n 1p 1p 10p 1)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(bp) v(bn) v(cp) v(cn) v(xosc.emitter) i(vct) i(vosc)

* POSITIVE KICK
tran 1p 4n 0 1p
let vb = v(bp) - v(bn)
let vc = v(cp) - v(cn)
let itail = i(vct)
let idummies = i(vosc)
let isupply = i(vct) + i(vosc)
let ve = v(xosc.emitter)
let vce_q1 = v(cp) - v(xosc.emitter)
let vce_q2 = v(cn) - v(xosc.emitter)
wrdata startup_pos.txt vb vc itail idummies isupply ve vce_q1 vce_q2

* NEGATIVE KICK
* The reset comes before the alter because it reloads the deck. A second tran without it
* started from the first one's state and crashed ngspice.
reset
alter @ikp[pulse] = [ 0 -16u 0.1n 1p 1p 10p 1 ]
alter @ikn[pulse] = [ 0 -16u 0.1n 1p 1p 10p 1 ]
tran 1p 4n 0 1p
let vb = v(bp) - v(bn)
let vc = v(cp) - v(cn)
let itail = i(vct)
let idummies = i(vosc)
let isupply = i(vct) + i(vosc)
let ve = v(xosc.emitter)
let vce_q1 = v(cp) - v(xosc.emitter)
let vce_q2 = v(cn) - v(xosc.emitter)
wrdata startup_neg.txt vb vc itail idummies isupply ve vce_q1 vce_q2
rusage all
.endc
.end
