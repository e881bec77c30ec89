chain development bench: buffer, driver and quad at one gain code and output channel
* set code (0 to 7) and f_out (58.32e9, 60.48e9 or 62.64e9) here or with --at code=0 --at f_out=58.32e9
.include spice/transformer.spice
.include spice/buffer.spice
.include spice/driver.spice
.include benches/loads/mixer_quad.spice

.param code=7 f_out=60.48e9
.param f1={f_out/3} a1=0.30 a3=0.12 rsrc=20
.csparam f1={f_out/3}
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)}

* SUPPLIES
vccb vccb 0 {vdd}
vccd vccd 0 {vdd}
vbb vbb 0 {vdd-0.05}
vlocm vlocm 0 0.5

* OSCILLATOR COLLECTORS
* Third harmonic in antiphase at the fundamental's peak, as the tank flattens it.
vsp sp 0 dc {vdd} sin({vdd} {a1} {f1} 0 0 90) 
vs3p sp3 sp dc 0 sin(0 {a3} {3*f1} 0 0 -90)
rsp sp3 inp {rsrc}
vsn sn 0 dc {vdd} sin({vdd} {a1} {f1} 0 0 -90)
vs3n sn3 sn dc 0 sin(0 {a3} {3*f1} 0 0 90)
rsn sn3 inn {rsrc}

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
let tper = 1/f1
let tstart = 0.6n
let tstop = tstart + 24*tper
save v(lop) v(lon) v(outp) v(outn) v(inp) v(inn) v(nbuf) v(xbuf.c1) v(xbuf.c2) v(xbuf.e) v(xbuf.bp) v(xbuf.d1) v(xbuf.d2) v(xdrv.c1) v(xdrv.c2) v(xdrv.e) i(vccb) i(vccd)
tran 0.1p $&tstop $&tstart 0.2p
linearize
let w1 = 2*pi*f1
let w3 = 3*w1
let vq = v(lop)-v(lon)
let vd = v(xdrv.c1)-v(xdrv.c2)
let vo = v(outp)-v(outn)
let vi = v(inp)-v(inn)
let q3 = 2*sqrt(mean(vq*cos(w3*time))^2+mean(vq*sin(w3*time))^2)
let q1 = 2*sqrt(mean(vq*cos(w1*time))^2+mean(vq*sin(w1*time))^2)
let d3 = 2*sqrt(mean(vd*cos(w3*time))^2+mean(vd*sin(w3*time))^2)
let d1 = 2*sqrt(mean(vd*cos(w1*time))^2+mean(vd*sin(w1*time))^2)
let o3 = 2*sqrt(mean(vo*cos(w3*time))^2+mean(vo*sin(w3*time))^2)
let o1 = 2*sqrt(mean(vo*cos(w1*time))^2+mean(vo*sin(w1*time))^2)
let i3 = 2*sqrt(mean(vi*cos(w3*time))^2+mean(vi*sin(w3*time))^2)
let i1 = 2*sqrt(mean(vi*cos(w1*time))^2+mean(vi*sin(w1*time))^2)
let lo_amp_mv = 1000*q3
let hrr_db = 20*log10(q3/q1)
let hrr_coll_db = 20*log10(d3/d1)
let buf_out60_mv = 1000*o3
let buf_out20_mv = 1000*o1
let in60_mv = 1000*i3
let in20_mv = 1000*i1
let vcb1 = v(xbuf.c1)-v(xbuf.e)
let vcb2 = v(xbuf.c2)-v(xbuf.e)
let vcd1 = v(xdrv.c1)-v(xdrv.e)
let vcd2 = v(xdrv.c2)-v(xdrv.e)
let vce_buf_min = min(vecmin(vcb1),vecmin(vcb2))
let vce_buf_max = max(vecmax(vcb1),vecmax(vcb2))
let vce_drv_min = min(vecmin(vcd1),vecmin(vcd2))
let vce_drv_max = max(vecmax(vcd1),vecmax(vcd2))
let ibuf_ma = -1000*mean(i(vccb))
let idrv_ma = -1000*mean(i(vccd))
let ve_buf = mean(v(xbuf.e))
let ve_drv = mean(v(xdrv.e))
let vb_buf = mean(v(xbuf.bp))
let vc_buf = mean(v(xbuf.c1))
let vnbuf = mean(v(nbuf))
echo "lo_amp_mv = $&lo_amp_mv"
echo "hrr_db = $&hrr_db"
echo "hrr_coll_db = $&hrr_coll_db"
echo "buf_out60_mv = $&buf_out60_mv"
echo "buf_out20_mv = $&buf_out20_mv"
echo "in60_mv = $&in60_mv"
echo "in20_mv = $&in20_mv"
echo "vce_buf_min = $&vce_buf_min"
echo "vce_buf_max = $&vce_buf_max"
echo "vce_drv_min = $&vce_drv_min"
echo "vce_drv_max = $&vce_drv_max"
echo "ibuf_ma = $&ibuf_ma"
echo "idrv_ma = $&idrv_ma"
echo "ve_buf = $&ve_buf"
echo "ve_drv = $&ve_drv"
echo "vb_buf = $&vb_buf"
echo "vc_buf = $&vc_buf"
echo "vnbuf = $&vnbuf"
.endc
.end
