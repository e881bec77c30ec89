chain unit bench: charge drawn from ndrv when the 4Iu unit switches on
.include spice/transformer.spice
.include spice/driver.spice
.include benches/loads/mixer_quad.spice

* SUPPLIES
vccd vccd 0 {vdd}
vbb vbb 0 {vdd-0.05}
vlocm vlocm 0 0.5

* BIAS
* ndrv held by an ideal source at the tail gate voltage of the tt chain run
vndrv ndrv 0 0.453
vg0 g0 0 0
vg1 g1 0 0
vg2 g2 0 pwl(0 0 0.2n 0 0.25n {vdd})

xdrv vbb vbb lop lon vlocm g0 g1 g2 ndrv vccd 0 driver
xquad lop lon 0 mixer_quad

.control
set num_threads=1
save i(vndrv) v(xdrv.u2)
tran 1p 3n 0 2p
let q = integ(-i(vndrv))
meas tran q_pc find q at=3n
let q_pc = 1e12*q_pc
meas tran t_settle when v(xdrv.u2)=0.450 rise=1
let t_settle_ns = 1e9*(t_settle-0.2n)
echo "q_unit2_pc = $&q_pc"
echo "t_gate_settle_ns = $&t_settle_ns"
.endc
.end
