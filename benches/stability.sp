bias network loop stability

* BENCH FEEDS
vcc vcc 0 {vdd}
iref 0 iref 100u
rref iref 0 100k
ven en 0 {vdd}

xbias iref en ntail nbuf ndrv ndet vbb vcas vdb vref vlo_cm vcc 0 bias

* CONTRACT LOADS
* ntail 14000 squares with the 2 pF tail bypass, nbuf 29200, ndrv 11000, ndet 2 x 300 at L = 0.5 um
xst et ntail 0 0 sg13_lv_nmos w=1820u l=0.13u ng=182 ad=309p as=309p pd=1820u ps=1820u
xqt1 vcc vbb et 0 npn13G2 Nx=10
xqt2 vcc vbb et 0 npn13G2 Nx=10
xct et 0 cap_cmim w=36.5u l=36.5u
xsb eb nbuf 0 0 sg13_lv_nmos w=3790u l=0.13u ng=379 ad=644p as=644p pd=3790u ps=3790u
xqb1 vcc vbb eb 0 npn13G2 Nx=10
xqb2 vcc vbb eb 0 npn13G2 Nx=10
xqb3 vcc vbb eb 0 npn13G2 Nx=10
xsd ed ndrv 0 0 sg13_lv_nmos w=1428u l=0.13u ng=143 ad=243p as=243p pd=1428u ps=1428u
xqd1 vcc vbb ed 0 npn13G2 Nx=10
xqd2 vcc vbb ed 0 npn13G2 Nx=10
xqd3 vcc vbb ed 0 npn13G2 Nx=10
xqd4 vcc vbb ed 0 npn13G2 Nx=10
xqd5 vcc vbb ed 0 npn13G2 Nx=10
xse ee ndet 0 0 sg13_lv_nmos w=300u l=0.5u ng=30 ad=51p as=51p pd=300u ps=300u
xqe1 vcc vdb ee 0 npn13G2 Nx=2
xqe2 vcc vdb ee 0 npn13G2 Nx=2

* OPENED LOOPS
* Each line master is a loop through its own gate. An opened copy of each master runs at the
* operating point of the network above: its cascode gate and its feed come from the network,
* its line carries the same load, and a 1 GH choke closes the loop at DC only. The test source
* drives the master's gate through 1 F.
evc vcr 0 xbias.vc 0 1
evt etr 0 et 0 1
evb ebr 0 eb 0 1
evd edr 0 ed 0 1
eve eer 0 ee 0 1
epb pbr 0 xbias.pb 0 1

* every master is fed by a pmos copy of the network's reference
xrt line_tail gate_tail vcr pbr vcc 0 bias_master w=30u
xlt etr line_tail 0 0 sg13_lv_nmos w=1820u l=0.13u ng=182 ad=309p as=309p pd=1820u ps=1820u
xclt line_tail 0 cap_cmim w=20u l=20u
lbt line_tail gate_tail 1g
cit gate_tail inj_tail 1
vit inj_tail 0 dc 0 ac 1

xrb line_buf gate_buf vcr pbr vcc 0 bias_master w=60u
xlb ebr line_buf 0 0 sg13_lv_nmos w=3790u l=0.13u ng=379 ad=644p as=644p pd=3790u ps=3790u
lbb line_buf gate_buf 1g
cib gate_buf inj_buf 1
vib inj_buf 0 dc 0 ac 1

xrd line_drv gate_drv vcr pbr vcc 0 bias_master w=330u
xld edr line_drv 0 0 sg13_lv_nmos w=1428u l=0.13u ng=143 ad=243p as=243p pd=1428u ps=1428u
lbd line_drv gate_drv 1g
cid gate_drv inj_drv 1
vid inj_drv 0 dc 0 ac 1

xre line_det gate_det vcr pbr vcc 0 bias_master w=120u length=0.5u wp=33.1u wc=124u
xle eer line_det 0 0 sg13_lv_nmos w=300u l=0.5u ng=30 ad=51p as=51p pd=300u ps=300u
lbe line_det gate_det 1g
cie gate_det inj_det 1
vie inj_det 0 dc 0 ac 1

.control
set num_threads=1
op
* each opened copy must sit at the network's own operating point
let e_tail = abs(v(line_tail) - v(ntail))
let e_buf = abs(v(line_buf) - v(nbuf))
let e_drv = abs(v(line_drv) - v(ndrv))
let e_det = abs(v(line_det) - v(ndet))
let op_error = e_tail
if e_buf > op_error
  let op_error = e_buf
end
if e_drv > op_error
  let op_error = e_drv
end
if e_det > op_error
  let op_error = e_det
end
let r = 1000*op_error
echo "op_error_mv = $&r"
if op_error < 1m
  set op_ok = 1
end
ac dec 40 1k 100g

* return ratio of each loop, positive at DC
let t_tail = -v(line_tail)/v(gate_tail)
let t_buf = -v(line_buf)/v(gate_buf)
let t_drv = -v(line_drv)/v(gate_drv)
let t_det = -v(line_det)/v(gate_det)
let m_tail = db(t_tail)
let m_buf = db(t_buf)
let m_drv = db(t_drv)
let m_det = db(t_det)
let p_tail = 180/pi*cph(t_tail)
let p_buf = 180/pi*cph(t_buf)
let p_drv = 180/pi*cph(t_drv)
let p_det = 180/pi*cph(t_det)
meas ac f_tail when m_tail=0 fall=1
meas ac f_buf when m_buf=0 fall=1
meas ac f_drv when m_drv=0 fall=1
meas ac f_det when m_det=0 fall=1
meas ac ph_tail find p_tail at=f_tail
meas ac ph_buf find p_buf at=f_buf
meas ac ph_drv find p_drv at=f_drv
meas ac ph_det find p_det at=f_det
meas ac g0_tail find m_tail at=1k
meas ac g0_drv find m_drv at=1k

let pm_tail = 180 + ph_tail
let pm_buf = 180 + ph_buf
let pm_drv = 180 + ph_drv
let pm_det = 180 + ph_det
let least = pm_tail
if pm_buf < least
  let least = pm_buf
end
if pm_drv < least
  let least = pm_drv
end
if pm_det < least
  let least = pm_det
end
echo "pm_tail_deg = $&pm_tail"
echo "pm_buf_deg = $&pm_buf"
echo "pm_drv_deg = $&pm_drv"
echo "pm_det_deg = $&pm_det"
if $?op_ok
  echo "pm_least_deg = $&least"
else
  echo "error: an opened loop is off the network's operating point, no margin printed"
end
let r = f_tail/1e6
echo "fu_tail_mhz = $&r"
let r = f_drv/1e6
echo "fu_drv_mhz = $&r"
.endc
.end
