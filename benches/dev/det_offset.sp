detector and bias vref at the threshold amplitude

.param vcm=0.5 amp=0.291

* BENCH FEEDS
vcc vcc 0 {vdd}
iref 0 iref 100u
rref iref 0 100k
ven enp 0 pulse(0 {vdd} 0.2n 50p 50p 100n 200n)
ren enp en 50
xbias iref en ntail nbuf ndrv ndet vbb vcas vdb vref vlo_cm vcc 0 bias

* 60 GHz drive, about 250 mV per side at the quad (500 mV differential peak), 25 ohm source
vsp sp 0 sin({vcm} {amp} 60g 8n)
vsn sn 0 sin({vcm} {-amp} 60g 8n)
rsp sp lop 25
rsn sn lon 25

* mixer quad load
xq1 d1 lop s1 0 sg13_lv_nmos w=20u l=0.13u ng=10 ad=3.4p as=3.4p pd=20u ps=20u
xq2 d2 lon s1 0 sg13_lv_nmos w=20u l=0.13u ng=10 ad=3.4p as=3.4p pd=20u ps=20u
xq3 d2 lop s2 0 sg13_lv_nmos w=20u l=0.13u ng=10 ad=3.4p as=3.4p pd=20u ps=20u
xq4 d1 lon s2 0 sg13_lv_nmos w=20u l=0.13u ng=10 ad=3.4p as=3.4p pd=20u ps=20u
rd1 d1 0 50
rd2 d2 0 50
rs1 s1 0 50
rs2 s2 0 50

xdet lop lon vdb vref ndet detp detn vcc 0 detector

.control
set num_threads=1
tran 0.5p 12n 0 0.5p
meas tran dp avg v(detp) from=11n to=12n
meas tran dn avg v(detn) from=11n to=12n
meas tran la pp v(lop) from=11n to=12n
meas tran vo avg v(vref) from=11n to=12n
meas tran vd avg v(vdb) from=11n to=12n
let d = (dp-dn)*1000
echo "det_diff_mv = $&d"
let a = la*1000
echo "lop_pp_mv = $&a"
echo "detn_v = $&dn"
let vof = (vd-vo)*1000
echo "voff_mv = $&vof"
* 0.305 mV of output difference per mV of differential peak, read from two amplitudes at tt
let th = la*1000 - (dp-dn)*1000/0.305
echo "threshold_mv = $&th"
.endc
.end
