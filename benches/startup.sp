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
* (kick_mv_at_en prints what it made)
Ikp 0 cp pulse(0 16u 0.1n 1p 1p 10p 1)
Ikn cn 0 pulse(0 16u 0.1n 1p 1p 10p 1)

.control
set num_threads=1
save v(bp) v(bn) v(cp) v(cn) v(xosc.emitter) i(vosc)
tran 1p 15n 0 1p
let vbd = v(bp) - v(bn)
let vcd = v(cp) - v(cn)
let vbabs = abs(vbd)
let vcabs = abs(vcd)
let itail = i(vosc)
let vce1 = v(cp) - v(xosc.emitter)
let vce2 = v(cn) - v(xosc.emitter)

* frequency at the bases over ten periods in the last ns
meas tran ta when vbd=0 rise=1 td=13.9n
meas tran tb when vbd=0 rise=11 td=13.9n
let f_osc_ghz = 10 / (tb - ta) / 1e9
echo "f_osc_ghz = $&f_osc_ghz"

* time from en (0.1 ns) to 90% of the final base amplitude
meas tran afinal max vbabs from=14n to=15n
let a90 = 0.9 * afinal
meas tran t90 when vbabs=$&a90 rise=1 td=0.1n
let t90_ns = (t90 - 0.1n) / 1n
echo "t90_ns = $&t90_ns"

* differential collector amplitude just after the kick
meas tran kick0 max vcabs from=0.1n to=0.2n
let kick_mv_at_en = kick0 * 1000
echo "kick_mv_at_en = $&kick_mv_at_en"

* differential collector amplitude, over one period, when the tail crosses 90%
meas tran ifinal avg itail from=14n to=15n
let i90 = 0.9 * ifinal
meas tran ttail when itail=$&i90 rise=1 td=0.1n
let tk1 = ttail - 25p
let tk2 = ttail + 25p
meas tran kick max vcabs from=$&tk1 to=$&tk2
let kick_mv_at_tail90 = kick * 1000
echo "kick_mv_at_tail90 = $&kick_mv_at_tail90"
let ttail_ns = (ttail - 0.1n) / 1n
echo "tail90_ns = $&ttail_ns"

* 40 GHz ripple at the emitter node: half its peak-to-peak over the last ns
meas tran emax max v(xosc.emitter) from=14n to=15n
meas tran emin min v(xosc.emitter) from=14n to=15n
let ripple40_mv = (emax - emin) / 2 * 1000
echo "ripple40_mv = $&ripple40_mv"

* least Vce of the oscillator pair from enable on
meas tran vmin1 min vce1 from=0.1n to=15n
meas tran vmin2 min vce2 from=0.1n to=15n
let vce_min_v = min(vmin1, vmin2)
echo "vce_min_v = $&vce_min_v"
.endc
.end
