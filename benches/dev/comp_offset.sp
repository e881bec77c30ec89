comparator input offset from a slow ramp

.param vcm={vdd-0.95}

* BENCH FEEDS
vcc vcc 0 {vdd}
vcmp vccc 0 {vdd}
vclk clkp 0 pulse(0 {vdd} 1n 50p 50p 0.95n 2n)
rclk clkp clk 50

* differential ramp from -12 mV to +12 mV over 60 ns, 100 ohm and 1 pF like the detector outputs
vp sp 0 pwl(0 {vcm-0.006} 2n {vcm-0.006} 62n {vcm+0.006})
vn sn 0 pwl(0 {vcm+0.006} 2n {vcm+0.006} 62n {vcm-0.006})
rp sp detp 100
rn sn detn 100
cp detp 0 1p
cn detn 0 1p

xcmp detp detn clk dec vccc 0 comparator
cl dec 0 5f

.control
set num_threads=1
tran 2p 64n
let half = 0.5*v(vcc)[0]
meas tran tflip when v(dec)=half rise=last
let vin = (-12m + 24m*(tflip-2n)/60n)*1000
echo "offset_mv = $&vin"
.endc
.end
