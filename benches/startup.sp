oscillator start-up from enable with a 1 mV kick
.include spice/osc.spice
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

* CIRCUIT
Xbias iref en ntail nbuf ndrv ndet vbb vcas vdb vref vlo_cm vcc 0 bias
* The oscillator's vcc pin feeds only the primary center tap, so Vosc reads the tail current
Vosc vcc vcc_osc 0
Xosc cp cn bp bn vtune b0 b1 b2 b3 ntail vbb vcc_osc 0 osc
Xbuf cp cn dp dn vbb nbuf vcas vcc 0 buffer
* driver input stand-in
Cdp dp 0 30f
Cdn dn 0 30f
Xdiv bp bn vcc 0 divider_input

* KICK
* +-16 uA for 10 ps into the collectors at enable, about 1 mV differential
Ikp 0 cp pulse(0 16u 0.1n 1p 1p 10p 1)
Ikn cn 0 pulse(0 16u 0.1n 1p 1p 10p 1)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(bp) v(bn) v(cp) v(cn) v(xosc.emitter) i(vosc)
tran 1p 15n 0 1p
let vb = v(bp) - v(bn)
let vc = v(cp) - v(cn)
let itail = i(vosc)
let ve = v(xosc.emitter)
let vce_q1 = v(cp) - v(xosc.emitter)
let vce_q2 = v(cn) - v(xosc.emitter)
wrdata startup.txt vb vc itail ve vce_q1 vce_q2
.endc
.end
