detector threshold with an amplitude ramp

.param voff=0.14 vcm=0.5
.param a0=0.2 a1=0.3 tr0=1.5n tr1=7.5n

* BENCH FEEDS
vcc vcc 0 {vdd}
iref 0 iref 100u
rref iref 0 100k
ven enp 0 pulse(0 {vdd} 0.2n 50p 50p 100n 200n)
ren enp en 50
xbias iref en ntail nbuf ndrv ndet vbb vcas vdb vrefb vlo_cm vcc 0 bias

* vref held at vdb - voff to read the detector alone
bref vref 0 v=v(vdb)-{voff}

* 60 GHz drive with a slow amplitude ramp (per side), 25 ohm source
bsp sp 0 v={vcm}+({a0}+({a1}-{a0})*min(max((time-{tr0})/({tr1}-{tr0}),0),1))*sin(2*pi*60e9*time)
bsn sn 0 v={vcm}-({a0}+({a1}-{a0})*min(max((time-{tr0})/({tr1}-{tr0}),0),1))*sin(2*pi*60e9*time)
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
option method=gear
tran 0.5p 8n 0 0.5p
let diff = v(detp)-v(detn)
meas tran tcross when diff=0 rise=1 from=2n
let acr = (0.2+0.1*(tcross-1.5n)/6n)*2000
echo "threshold_mv = $&acr"
meas tran vdetn find v(detn) at=7.9n
echo "detn_v = $&vdetn"
.endc
.end
