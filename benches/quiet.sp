quiet quad with the oscillator off and the chain biased, after a common-mode and a differential kick
.include spice/osc.spice
.include benches/loads/mixer_quad.spice
.include benches/loads/divider_input.spice

* SUPPLIES
Vcc vcc_src 0 {vdd}
Rcc vcc_src vcc 0.1
Vload vload 0 {vdd}

* BENCH FEEDS
Iref 0 iref dc 100u
Rref iref 0 100k
Ven en_src 0 pwl(0 0 0.1n 0 0.15n {vdd})
Ren en_src en 50

* GAIN CODE 7
Vgain gain_src 0 {vdd}
Rgain0 gain_src g0 50
Rgain1 gain_src g1 50
Rgain2 gain_src g2 50

* MIDDLE OF THE BAND
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 {vdd}
Vt vtune_src 0 {vdd/2}
Rt vtune_src vtune 1k

* CIRCUIT
Xbias iref en ntail nbuf ndrv ndet vbb vcas vdb vref vlo_cm vcc 0 bias
* The oscillator's en sits on vss, its standby state: the tail current runs into the steering
* dummies and the pair keeps too little for a loop gain of one.
Xosc cp cn bp bn vtune b0 b1 b2 b3 ntail 0 vbb vcc vcc 0 osc
Xbuf cp cn dp dn vbb nbuf vcas vcc 0 buffer
Xdrv dp dn lop lon vlo_cm g0 g1 g2 ndrv vcc 0 driver
Xquad lop lon 0 mixer_quad
Xdiv bp bn vload 0 divider_input

* KICKS AT THE DRIVER BASES
* 100 uA for 10 ps (1 fC), about 10 mV on a base, first in common mode, then differential.
* They come 3 ns after enable, once the tails carry their current, and 2 ns before the last ns.
Icmp 0 dp pulse(0 100u 3n 1p 1p 10p 1)
Icmn 0 dn pulse(0 100u 3n 1p 1p 10p 1)
Idmp 0 dp pulse(0 100u 3.2n 1p 1p 10p 1)
Idmn dn 0 pulse(0 100u 3.2n 1p 1p 10p 1)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(lop) v(lon) v(dp) v(dn)
tran 1p 6n 0 1p
let quad_dm = v(lop) - v(lon)
let quad_cm = 0.5 * (v(lop) + v(lon))
let base_dm = v(dp) - v(dn)
let base_cm = 0.5 * (v(dp) + v(dn))
wrdata quiet.txt quad_dm quad_cm base_dm base_cm
.endc
.end
