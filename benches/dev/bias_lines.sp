bias lines through contract slaves

* BENCH FEEDS
vcc vcc 0 {vdd}
iref 0 iref 100u
rref iref 0 100k
ven enp 0 pulse(0 {vdd} 0.2n 50p 50p 20n 40n)
ren enp en 50

xbias iref en ntail nbuf ndrv ndet vbb vcas vdb vref vlo_cm vcc 0 bias

* CONTRACT SLAVES (emitter-node drains)
* ntail: 14000 squares, 2 pF tail bypass
xst et ntail 0 0 sg13_lv_nmos w=1820u l=0.13u ng=182 ad=309p as=309p pd=1820u ps=1820u
vmt ets et 0
xqt1 vcc vbb ets 0 npn13G2 Nx=10
xqt2 vcc vbb ets 0 npn13G2 Nx=10
xct ets 0 cap_cmim w=36.5u l=36.5u
* nbuf: 29200 squares
xsb eb nbuf 0 0 sg13_lv_nmos w=3790u l=0.13u ng=379 ad=644p as=644p pd=3790u ps=3790u
vmb ebs eb 0
xqb1 vcc vbb ebs 0 npn13G2 Nx=10
xqb2 vcc vbb ebs 0 npn13G2 Nx=10
xqb3 vcc vbb ebs 0 npn13G2 Nx=10
* ndrv: 11000 squares (top code)
xsd ed ndrv 0 0 sg13_lv_nmos w=1428u l=0.13u ng=143 ad=243p as=243p pd=1428u ps=1428u
vmd eds ed 0
xqd1 vcc vbb eds 0 npn13G2 Nx=10
xqd2 vcc vbb eds 0 npn13G2 Nx=10
xqd3 vcc vbb eds 0 npn13G2 Nx=10
xqd4 vcc vbb eds 0 npn13G2 Nx=10
xqd5 vcc vbb eds 0 npn13G2 Nx=10
* ndet: two tails of 300 squares at L = 0.5 um
xse1 ee1 ndet 0 0 sg13_lv_nmos w=150u l=0.5u ng=15 ad=25.5p as=25.5p pd=150u ps=150u
vme1 ee1s ee1 0
xqe1 vcc vdb ee1s 0 npn13G2 Nx=2
xse2 ee2 ndet 0 0 sg13_lv_nmos w=150u l=0.5u ng=15 ad=25.5p as=25.5p pd=150u ps=150u
vme2 ee2s ee2 0
xqe2 vcc vdb ee2s 0 npn13G2 Nx=2

.control
set num_threads=1
tran 2p 8n
meas tran i_tail find i(vmt) at=7.9n
meas tran i_buf find i(vmb) at=7.9n
meas tran i_drv find i(vmd) at=7.9n
meas tran i_det find i(vme1) at=7.9n
meas tran vbb_v find v(vbb) at=7.9n
meas tran vcc_v find v(vcc) at=7.9n
meas tran vcas_v find v(vcas) at=7.9n
meas tran vdb_v find v(vdb) at=7.9n
meas tran vref_v find v(vref) at=7.9n
meas tran vlo_v find v(vlo_cm) at=7.9n
meas tran vet find v(et) at=7.9n
meas tran vc_v find v(xbias.vc) at=7.9n
meas tran ev_v find v(xbias.ev) at=7.9n
meas tran i_vcc find i(vcc) at=7.9n
meas tran vmd_v find v(xbias.xmtl.d) at=7.9n
meas tran vnt find v(ntail) at=7.9n
meas tran vir find v(iref) at=7.9n
meas tran vpb find v(xbias.pb) at=7.9n

* contract: 0.43 uA a square
let r = 100*(i_tail/(14000*0.43u)-1)
echo "tail_err_pct = $&r"
let r = 100*(i_buf/(29200*0.43u)-1)
echo "buf_err_pct = $&r"
let r = 100*(i_drv/(11000*0.43u)-1)
echo "drv_err_pct = $&r"
let r = 100*(i_det/(300*0.43u)-1)
echo "det_err_pct = $&r"
let r = i_tail*1000
echo "tail_ma = $&r"
let r = (vcc_v-vbb_v)*1000
echo "vbb_drop_mv = $&r"
let r = (vcc_v-vcas_v)*1000
echo "vcas_drop_mv = $&r"
let r = (vcc_v-vdb_v)*1000
echo "vdb_drop_mv = $&r"
let r = (vdb_v-vref_v)*1000
echo "voff_mv = $&r"
echo "vlo_cm_v = $&vlo_v"
echo "tail_drain_v = $&vet"
echo "master_drain_v = $&ev_v"
echo "vc_v = $&vc_v"
let r = -i_vcc*1000
echo "supply_ma = $&r"
.endc
.end
