comparator decisions at +-2 mV

.param vcm={vdd-0.95} vd=2m

* BENCH FEEDS
vcc vcc 0 {vdd}
vcmp vccc 0 {vdd}
vclk clkp 0 pulse(0 {vdd} 1n 50p 50p 0.95n 2n)
rclk clkp clk 50

* +-vd alternating every clock, changing mid-reset; 100 ohm and 1 pF like the detector outputs
vp sp 0 pwl(0 {vcm} 1.5n {vcm} 1.55n {vcm+vd/2} 3.5n {vcm+vd/2} 3.55n {vcm-vd/2} 5.5n {vcm-vd/2} 5.55n {vcm+vd/2} 7.5n {vcm+vd/2} 7.55n {vcm-vd/2} 9.5n {vcm-vd/2} 9.55n {vcm+vd/2} 11.5n {vcm+vd/2} 11.55n {vcm-vd/2})
vn sn 0 pwl(0 {vcm} 1.5n {vcm} 1.55n {vcm-vd/2} 3.5n {vcm-vd/2} 3.55n {vcm+vd/2} 5.5n {vcm+vd/2} 5.55n {vcm-vd/2} 7.5n {vcm-vd/2} 7.55n {vcm+vd/2} 9.5n {vcm+vd/2} 9.55n {vcm-vd/2} 11.5n {vcm-vd/2} 11.55n {vcm+vd/2})
rp sp detp 100
rn sn detn 100
cp detp 0 1p
cn detn 0 1p

xcmp detp detn clk dec vccc 0 comparator
cl dec 0 5f

.control
set num_threads=1
tran 1p 15n
* decisions at rising edges 3n 5n 7n 9n 11n 13n, read 1.6 ns later, just before the next edge; expected 1 0 1 0 1 0
meas tran d1 find v(dec) at=4.6n
meas tran d2 find v(dec) at=6.6n
meas tran d3 find v(dec) at=8.6n
meas tran d4 find v(dec) at=10.6n
meas tran d5 find v(dec) at=12.6n
meas tran d6 find v(dec) at=14.6n
let half = 0.5*v(vcc)[0]
let errors = (d1 lt half)+(d2 gt half)+(d3 lt half)+(d4 gt half)+(d5 lt half)+(d6 gt half)
echo "decision_errors = $&errors"
echo "dec_levels = $&d1 $&d2 $&d3 $&d4 $&d5 $&d6"
meas tran tset when v(dec)=half fall=1 from=5n
let tdec = (tset-5.025n)*1e12
echo "decision_time_ps = $&tdec"
meas tran iavg avg i(vcmp) from=3n to=13n
let ia = -iavg*1e6
echo "comparator_ua = $&ia"
.endc
.end
