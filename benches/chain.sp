* SOURCES OF THE CHAIN BENCH
.include $ROOT/spice/osc.spice
.include $ROOT/spice/lo_top.spice
.include $ROOT/benches/loads/mixer_quad.spice
.include $ROOT/benches/loads/divider_input.spice

* SUPPLIES
* The loads have their own supply, so Vcc carries only the IP's current.
Vcc vcc_src 0 {vdd}
Rcc vcc_src vcc 0.1
Vload vload 0 {vdd}

* BENCH FEEDS
Iref 0 iref dc 100u
Rref iref 0 100k
Ven en_src 0 pwl(0 0 0.1n 0 0.15n {vdd})
Ren en_src en 50
Vclk clk_src 0 pulse(0 {vdd} 1n 50p 50p 950p 2n)
Rclk clk_src clk 50

* GAIN CODE 7
Vgain gain_src 0 {vdd}
Rgain0 gain_src gain0 50
Rgain1 gain_src gain1 50
Rgain2 gain_src gain2 50

* BAND SETTING
Vb0 b0 0 {vdd*(bank-2*floor(bank/2))}
Vb1 b1 0 {vdd*(floor(bank/2)-2*floor(bank/4))}
Vb2 b2 0 {vdd*(floor(bank/4)-2*floor(bank/8))}
Vb3 b3 0 {vdd*floor(bank/8)}
Vt vtune_src 0 {vtune}
Rt vtune_src vtune 1k

* THE IP AND ITS LOADS
Xlo iref en clk gain0 gain1 gain2 dec b0 b1 b2 b3 vtune lop lon bp bn vcc 0 lo_top
Xquad lop lon 0 mixer_quad
Xdiv bp bn vload 0 divider_input

* KICK
* +-16 uA for 10 ps into the collectors at enable, as in the startup and system benches
Ikp 0 xlo.cp pulse(0 16u 0.1n 1p 1p 10p 1)
Ikn xlo.cn 0 pulse(0 16u 0.1n 1p 1p 10p 1)

* A 1 Gohm shunt on every node: with the default 10 Gohm the drawn core's chain at fast_hot,
* bank 7, vtune 0.32 V found a singular matrix at the bias network's parasitic base nodes
.option rshunt=1e9

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(lop) v(lon) v(bp) v(bn) i(vcc) $VCE_NODES
tran 1p 11n 0 1p
rusage all
let lo = v(lop) - v(lon)
let vb = v(bp) - v(bn)
let isupply = -i(vcc)
$VCE_LETS
wrdata chain.txt lo vb isupply $VCE_NAMES
.endc
.end
