chain input bench: buffer input admittance a side at the oscillator collectors
.include spice/transformer.spice
.include spice/buffer.spice
.include spice/driver.spice
.include benches/loads/mixer_quad.spice

.param code=7 rsrc=20
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)}

* SUPPLIES
vccb vccb 0 {vdd}
vccd vccd 0 {vdd}
vbb vbb 0 {vdd-0.05}
vlocm vlocm 0 0.5

* OSCILLATOR COLLECTORS
vsp sp 0 dc {vdd} ac 0.5
rsp sp inp {rsrc}
vsn sn 0 dc {vdd} ac -0.5
rsn sn inn {rsrc}

* BENCH BIAS
* Each tail gate comes from a master whose drain follows the emitter node of
* its own pair (not below 0.1 V), so the tails carry 0.43 uA a square as the
* bias contract says.
itb 0 xb 33.1u
fmb xb 0 vmdb -1
cxb xb 0 10p
rxb xb 0 1g
bgb nbuf 0 v=min(max(v(xb),0.2),0.9)
xmmb mdb nbuf 0 0 sg13_lv_nmos w=10u l=0.13u ng=1 as=3p ad=3p ps=21u pd=21u
vmdb mdb mdb1 0
bmdb mdb1 0 v=max(v(xbuf.e),0.1)
itd 0 xd 33.1u
fmd xd 0 vmdd -1
cxd xd 0 10p
rxd xd 0 1g
bgd ndrv 0 v=min(max(v(xd),0.2),0.9)
xmmd mdd ndrv 0 0 sg13_lv_nmos w=10u l=0.13u ng=1 as=3p ad=3p ps=21u pd=21u
vmdd mdd mdd1 0
bmdd mdd1 0 v=max(v(xdrv.e),0.1)
.nodeset v(xb)=0.5 v(xd)=0.5
vg0 g0 0 {b0*vdd}
vg1 g1 0 {b1*vdd}
vg2 g2 0 {b2*vdd}

* CHAIN
xbuf inp inn outp outn vbb nbuf vccb vccb 0 buffer
xdrv outp outn lop lon vlocm g0 g1 g2 ndrv vccd 0 driver
xquad lop lon 0 mixer_quad

.control
set num_threads=1
ac lin 3 20.16g 60.48g
let y = ((v(sp)-v(inp))/20)/v(inp)
let cin = imag(y)/(2*pi*frequency)
let rin = 1/real(y)
let cin20_ff = 1e15*cin[0]
let cin60_ff = 1e15*cin[2]
let rin20_ohm = rin[0]
let rin60_ohm = rin[2]
echo "cin20_ff = $&cin20_ff"
echo "cin60_ff = $&cin60_ff"
echo "rin20_ohm = $&rin20_ohm"
echo "rin60_ohm = $&rin60_ohm"
.endc
.end
