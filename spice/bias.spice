* LINE MASTER
* A diode-connected tail copy under an nmos cascode. The cascode gate vc holds the copy's drain
* at vbb less one Vbe, where the pairs' emitter nodes sit, so the copy runs at the tails' own
* drain voltage and the line carries 0.43 uA a square. At fast_hot the emitter nodes sit above
* the tail gate voltage; the cascode then runs in triode and the copy's drain sits just under
* its gate, which is as close as a diode can come.
* w is the copy's width at L = 0.13 um, 0.43 uA a square.

.subckt bias_master line gate vc vss w=30u
xm d gate vss vss sg13_lv_nmos w={w} l=0.13u ng={max(1,floor(w/5u))} ad={w*0.17u} as={w*0.17u} pd={w} ps={w}
xc line vc d vss sg13_lv_nmos w={2*w} l=0.13u ng={max(1,floor(w/2.5u))} ad={w*0.34u} as={w*0.34u} pd={2*w} ps={2*w}      $ wide, so it drops little in triode
.ends

* BIAS NETWORK
* Every line is static: it is on whenever iref is present, and en does not touch it.

.subckt bias iref en ntail nbuf ndrv ndet vbb vcas vdb vref vlo_cm vcc vss ra=2.64k rb=17.36k r4=1.05k r2=8k

* OSCILLATOR TAIL LINE
* The bench current itself is the ntail master's current. The pin sits at one tail gate voltage,
* so the bench's 100 kohm takes about 4.5 uA of the 100 uA.
xri iref ntail vss rppd w=4u l=0.4u b=0      $ joins the pin to the line
xmt ntail ntail vc vss bias_master w=28.9u      $ 222 squares at 95.5 uA
xctl ntail vss cap_cmim w=20u l=20u      $ 0.6 pF, holds the line against the steering kick

* CASCODE GATE REPLICA
* qv is a pair emitter at the oscillator pair's current density (0.235 mA a stripe), and mcv
* a cascode at the masters' density, so the masters' drains sit at vbb - Vbe.
xqv vcc vbb ev vss npn13G2 Nx=1
xmev ev ntail vss vss sg13_lv_nmos w=101u l=0.13u ng=20 ad=17.2p as=17.2p pd=101u ps=101u      $ 779 squares, 335 uA
xmcv vc vc ev vss sg13_lv_nmos w=60u l=0.13u ng=12 ad=10.2p as=10.2p pd=60u ps=60u      $ as a master's cascode at 100 uA
xpvc vc pb vcc vcc sg13_lv_pmos w=16u l=1u ng=2 ad=2.7p as=2.7p pd=16u ps=16u      $ 100 uA
xcvc vc vss cap_cmim w=20u l=20u

* PMOS REFERENCE
* 100 uA from a cascoded tail copy; L = 1 um keeps the pmos copies close while their drains
* sit 0.2 to 0.5 V apart.
xms ms ntail vss vss sg13_lv_nmos w=30.3u l=0.13u ng=6 ad=5.2p as=5.2p pd=30.3u ps=30.3u      $ 233 squares
xmcs pb vc ms vss sg13_lv_nmos w=60u l=0.13u ng=12 ad=10.2p as=10.2p pd=60u ps=60u
xpb pb pb vcc vcc sg13_lv_pmos w=16u l=1u ng=2 ad=2.7p as=2.7p pd=16u ps=16u
xcpb pb vcc cap_cmim w=20u l=20u

* BUFFER, DRIVER AND DETECTOR LINES
* ndrv's master carries 1.1 mA, so a driver unit's gate charge (about 1 pC) settles within a
* clock. The line then carries 5 to 8 pF of gate.
xpbuf nbuf pb vcc vcc sg13_lv_pmos w=32u l=1u ng=4 ad=5.4p as=5.4p pd=32u ps=32u      $ 200 uA
xmbuf nbuf nbuf vc vss bias_master w=60.5u
xpdrv ndrv pb vcc vcc sg13_lv_pmos w=176u l=1u ng=22 ad=30p as=30p pd=176u ps=176u      $ 1.1 mA
xmdrv ndrv ndrv vc vss bias_master w=332.6u
xpdet ndet pb vcc vcc sg13_lv_pmos w=16u l=1u ng=2 ad=2.7p as=2.7p pd=16u ps=16u      $ 100 uA
xmdet ndet ndet vc vss bias_master w=30.3u
cw4 ntail vss 50f      $ wire
cw5 nbuf vss 50f      $ wire
cw6 ndrv vss 50f      $ wire
cw7 ndet vss 30f      $ wire

* PAIR BASE BIAS
* The drop from vcc is 100 ohm times (vbb - Vbe)/rg less the pmos current, about 50 mV at
* slow_cold and more as Vbe falls, so the oscillator pair keeps its Vce at fast_hot and its tail
* keeps 100 mV at slow_cold.
xra vcc vbb vss rppd w=4u l=1.15u b=0      $ 100 ohm with the heads
xqb vbb vbb qbe vss npn13G2 Nx=4
xrg qbe vss vss rppd w=2u l=1.6u b=0      $ 250 ohm
xpvb qbe pb vcc vcc sg13_lv_pmos w=22.4u l=1u ng=3 ad=3.8p as=3.8p pd=22.4u ps=22.4u      $ 140 uA
xcbb vbb vss cap_cmim w=50u l=50u      $ 3.75 pF

* CASCODE GATES
* vcc - 150 mV from 100 uA in 1.5 kohm
xrcas vcc vcas vss rppd w=1u l=5.6u b=0
xmsc sc ntail vss vss sg13_lv_nmos w=30.3u l=0.13u ng=6 ad=5.2p as=5.2p pd=30.3u ps=30.3u      $ 233 squares
xmcc vcas vc sc vss sg13_lv_nmos w=60u l=0.13u ng=12 ad=10.2p as=10.2p pd=60u ps=60u
xccas vcas vss cap_cmim w=30u l=30u

* REPLICA BASES
* vcc - 50 mV: 100 uA here and the 87 uA of the vref branch in 250 ohm
xrdb vcc vdb vss rppd w=2u l=1.92u b=0
xmsd sd ntail vss vss sg13_lv_nmos w=30.3u l=0.13u ng=6 ad=5.2p as=5.2p pd=30.3u ps=30.3u      $ 233 squares
xmcd vdb vc sd vss sg13_lv_nmos w=60u l=0.13u ng=12 ad=10.2p as=10.2p pd=60u ps=60u
xcdb vdb vss cap_cmim w=30u l=30u

* QUAD GATE COMMON MODE
* 80 uA in 6.2 kohm
xplo vlo_cm pb vcc vcc sg13_lv_pmos w=12.8u l=1u ng=2 ad=2.2p as=2.2p pd=12.8u ps=12.8u
xrlo vlo_cm vss vss rppd w=1u l=24u b=0
xclo vlo_cm vss cap_cmim w=18u l=18u

* DETECTOR THRESHOLD
* vref = vdb - voff with voff = ra/(ra+rb) vbe + (r4 + ra||rb)/r2 dvbe.
* A diode under vdb with a divider across it gives the vbe part at vt, and the dvbe current of
* the 8:1 pair, pulled through r4, adds the ptat part. The kit draws one area mismatch per
* npn13G2 instance whatever its Nx, so the diode and both sides of the pair are separate
* Nx = 1 instances (2 against 16), which cut the branch's offset at vref by about 2.
xqd1 vdb vdb vm vss npn13G2 Nx=1
xqd2 vdb vdb vm vss npn13G2 Nx=1
xrva vdb vt vss rppd w=1u l={ra/260*1u} b=0
xrvb vt vm vss rppd w=1u l={rb/260*1u} b=0
xmsm vm ntail vss vss sg13_lv_nmos w=24.2u l=0.13u ng=5 ad=4.1p as=4.1p pd=24.2u ps=24.2u      $ 186 squares, 80 uA
xr4 vt vref vss rppd w=1u l={r4/260*1u} b=0
xpptat vp1 pb vcc vcc sg13_lv_pmos w=1.07u l=1u ng=1 ad=0.36p as=0.36p pd=1.8u ps=1.8u      $ 6.7 uA
xq1a vp1 vp1 vss vss npn13G2 Nx=1
xq1b vp1 vp1 vss vss npn13G2 Nx=1
xq8a vref vp1 ve8 vss npn13G2 Nx=1
xq8b vref vp1 ve8 vss npn13G2 Nx=1
xq8c vref vp1 ve8 vss npn13G2 Nx=1
xq8d vref vp1 ve8 vss npn13G2 Nx=1
xq8e vref vp1 ve8 vss npn13G2 Nx=1
xq8f vref vp1 ve8 vss npn13G2 Nx=1
xq8g vref vp1 ve8 vss npn13G2 Nx=1
xq8h vref vp1 ve8 vss npn13G2 Nx=1
xq8i vref vp1 ve8 vss npn13G2 Nx=1
xq8j vref vp1 ve8 vss npn13G2 Nx=1
xq8k vref vp1 ve8 vss npn13G2 Nx=1
xq8l vref vp1 ve8 vss npn13G2 Nx=1
xq8m vref vp1 ve8 vss npn13G2 Nx=1
xq8n vref vp1 ve8 vss npn13G2 Nx=1
xq8o vref vp1 ve8 vss npn13G2 Nx=1
xq8p vref vp1 ve8 vss npn13G2 Nx=1
xr2 ve8 vss vss rppd w=1u l={r2/260*1u} b=0
xcref vref vss cap_cmim w=12u l=12u
.ends
