comparator input offset from a slow ramp

.param vcm={vdd-0.95} span=8m

* BENCH FEEDS
vcc vcc 0 {vdd}
vcmp vccc 0 {vdd}
vclk clkp 0 pulse(0 {vdd} 1n 50p 50p 0.95n 2n)
rclk clkp clk 50

* differential ramp from -8 mV to +8 mV over 80 ns, 100 ohm and 1 pF like the detector outputs
vp sp 0 pwl(0 {vcm-span/2} 2n {vcm-span/2} 82n {vcm+span/2})
vn sn 0 pwl(0 {vcm+span/2} 2n {vcm+span/2} 82n {vcm-span/2})
rp sp detp 100
rn sn detn 100
cp detp 0 1p
cn detn 0 1p

xcmp detp detn clk dec vccc 0 comparator
cl dec 0 5f

.control
set num_threads=1
tran 2p 84n
let half = 0.5*v(vcc)[0]
meas tran tflip when v(dec)=half rise=last
let vin = (-8m + 16m*(tflip-2n)/80n)*1000
echo "offset_mv = $&vin"
meas tran apcm avg v(xcmp.ap) from=40n to=44n
echo "preamp_cm_v = $&apcm"
meas tran iavg avg i(vcmp) from=40n to=44n
let ia = -iavg*1e6
echo "comparator_ua = $&ia"
.endc
.end
