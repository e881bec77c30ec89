chain AC: the tank, the buffer and the driver with their real sources and loads, small signal
* The whole IP at its operating point with en high and gain code 7, the quad and the divider
* input as loads. Three runs, each a differential 1 A current injected at one pair of nodes:
*   tank     at the oscillator's collectors (the tank with the pair biased, loaded by the buffer)
*   bufload  at the buffer's collectors (its 60 GHz load with the driver's bases behind it)
*   drvload  at the driver's collectors (its 60 GHz load with the quad and the detector)
* The first run also gives the buffer's gain (driver bases over collectors) and the driver's
* (quad over driver bases). Diagnosis of the crossings (Crossed corners notes), outside CI.

.include $ROOT/spice/osc.spice
.include $ROOT/spice/lo_top.spice
.include $ROOT/benches/loads/mixer_quad.spice
.include $ROOT/benches/loads/divider_input.spice

Vcc vcc 0 {vdd}
Vload vload 0 {vdd}
Iref 0 iref dc 100u
Rref iref 0 100k
Ven en 0 {vdd}
Vclk clk 0 0
Vg0 gain0 0 {vdd}
Vg1 gain1 0 {vdd}
Vg2 gain2 0 {vdd}
Vb0 b0 0 {vdd*(bank-2*floor(bank/2))}
Vb1 b1 0 {vdd*(floor(bank/2)-2*floor(bank/4))}
Vb2 b2 0 {vdd*(floor(bank/4)-2*floor(bank/8))}
Vb3 b3 0 {vdd*floor(bank/8)}
Vt vtune 0 {vtune}

Xlo iref en clk gain0 gain1 gain2 dec b0 b1 b2 b3 vtune lop lon bp bn vcc 0 lo_top
Xquad lop lon 0 mixer_quad
Xdiv bp bn vload 0 divider_input

* injections, one pair at a time
Itp 0 xlo.cp dc 0 ac 0.5
Itn 0 xlo.cn dc 0 ac 0.5 180
Ibp 0 xlo.xbuf.d1 dc 0 ac 0
Ibn 0 xlo.xbuf.d2 dc 0 ac 0
Idp 0 xlo.xdrv.c1 dc 0 ac 0
Idn 0 xlo.xdrv.c2 dc 0 ac 0

.option rshunt=1e9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
print v(xlo.xbuf.e) v(xlo.xbuf.s1) v(xlo.xbuf.sk) v(xlo.vcas) v(xlo.xdrv.e) v(xlo.xbuf.d1) v(xlo.xdrv.c1) v(xlo.cp) v(xlo.dp) v(lop)
show n.xlo.xbuf.xm1.nsg13_lv_nmos : ids gm gds cgs cgd csb vth vgs vds vdss
show n.xlo.xbuf.xmt.nsg13_lv_nmos : ids vds vdss
show n.xlo.xbuf.xmk.nsg13_lv_nmos : ids vds vdss
show q.xlo.xbuf.xq1.qnpn13G2 : ic gm cbe cbc
show q.xlo.xdrv.xq1.qnpn13G2 : ic gm cbe cbc
show n.xlo.xdrv.xm0.nsg13_lv_nmos : ids vds vdss
ac lin 601 10e9 90e9
let ztank = mag(v(xlo.cp) - v(xlo.cn))
let gbuf = mag((v(xlo.dp) - v(xlo.dn)) / (v(xlo.cp) - v(xlo.cn)))
let gdrv = mag((v(lop) - v(lon)) / (v(xlo.dp) - v(xlo.dn)))
let gchain = mag((v(lop) - v(lon)) / (v(xlo.cp) - v(xlo.cn)))
let gdiv = mag((v(xlo.xbuf.bp) - v(xlo.xbuf.bn)) / (v(xlo.cp) - v(xlo.cn)))
wrdata chain_ac_tank.txt ztank gbuf gdrv gchain gdiv
alter itp ac = 0
alter itn ac = 0
alter ibp ac = 0.5
alter ibn ac = 0.5
alter @ibn[acphase] = 180
ac lin 601 10e9 90e9
let zbuf = mag(v(xlo.xbuf.d1) - v(xlo.xbuf.d2))
wrdata chain_ac_bufload.txt zbuf
alter ibp ac = 0
alter ibn ac = 0
alter idp ac = 0.5
alter idn ac = 0.5
alter @idn[acphase] = 180
ac lin 601 10e9 90e9
let zdrv = mag(v(xlo.xdrv.c1) - v(xlo.xdrv.c2))
wrdata chain_ac_drvload.txt zdrv
.endc
.end
