ndrv settling after each gain trial
.include spice/transformer.spice
.include spice/driver.spice
.include benches/loads/mixer_quad.spice

* BENCH FEEDS
vcc vcc 0 {vdd}
iref 0 iref 100u
rref iref 0 100k
ven en 0 {vdd}
xbias iref en ntail nbuf ndrv ndet vbb vcas vdb vref vlo_cm vcc 0 bias

* GAIN TRIALS
* 4Iu at 1 ns, then 2Iu at 7 ns and Iu at 13 ns, 50 ps edges through 50 ohm
vb2 s2 0 pwl(0 0 1n 0 1.05n {vdd})
vb1 s1 0 pwl(0 0 7n 0 7.05n {vdd})
vb0 s0 0 pwl(0 0 13n 0 13.05n {vdd})
r2 s2 g2 50
r1 s1 g1 50
r0 s0 g0 50

xdrv vbb vbb lop lon vlo_cm g0 g1 g2 ndrv vcc 0 driver
xquad lop lon 0 mixer_quad

.control
set num_threads=1
save v(ndrv)
tran 2p 19n 0 5p
meas tran v0 find v(ndrv) at=0.95n
meas tran v2 find v(ndrv) at=6.5n
meas tran v1 find v(ndrv) at=12.5n
meas tran v00 find v(ndrv) at=18.5n
meas tran dip min v(ndrv) from=1n to=3n
let e2 = 1000*abs(v2-v0)
let e1 = 1000*abs(v1-v0)
let e0 = 1000*abs(v00-v0)
let worst = e2
if e1 > worst
  let worst = e1
end
if e0 > worst
  let worst = e0
end
let d = 1000*(v0-dip)
echo "ndrv_dip_mv = $&d"
echo "ndrv_error_4iu_mv = $&e2"
echo "ndrv_error_2iu_mv = $&e1"
echo "ndrv_error_iu_mv = $&e0"
echo "ndrv_error_mv = $&worst"
.endc
.end
