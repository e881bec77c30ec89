* LINE MASTER
* A diode-connected tail copy under an nmos cascode, fed by a pmos copy of the reference. The
* cascode gate vc holds the copy's drain near vbb less one Vbe, where the pairs' emitter nodes
* sit, so the copy runs at the tails' own drain voltage. At fast_hot the emitter nodes sit above
* the tail gate voltage; the cascode then runs in triode and the copy's drain sits just under
* its gate, which is as close as a diode can come.
* w is the copy's width at 0.433 uA a square. The finger width must be the tails' own: at
* L = 0.13 um the same squares in 5 um fingers carry about a quarter less.
* The cascode runs at twice the replica cascode's density, so the copy's drain sits 20 to 35 mV
* under the emitter nodes at tt and slow_cold. That raises the lines there by about 3% and
* narrows their spread over the corners.

.subckt bias_master line gate vc pb vcc vss w=30u length=0.13u finger=10u wp={w*32/30} wc={2*w}
xp line pb vcc vcc sg13_lv_pmos w={wp} l=2u ng={max(1,floor(wp/8u+0.5))} ad={wp*0.17u} as={wp*0.17u} pd={wp} ps={wp}      $ 100 uA for every 32 um
xm d gate vss vss sg13_lv_nmos w={w} l={length} ng={max(1,floor(w/finger+0.5))} ad={w*0.17u} as={w*0.17u} pd={w} ps={w}
xc line vc d vss sg13_lv_nmos w={wc} l=0.13u ng={max(1,floor(wc/5u+0.5))} ad={wc*0.17u} as={wc*0.17u} pd={wc} ps={wc}      $ wide, so it drops little in triode
.ends

* BIAS NETWORK
* Every line is static: it is on whenever iref is present, and en does not touch it.

.subckt bias iref en ntail nbuf ndrv ndet vbb vcas vdb vref vlo_cm vcc vss ra=3.38k rb=16.62k r4=0.571k r2=8k

* REFERENCE
* Long-channel mirrors (L = 2 um) copy iref to the pmos reference and the static sinks. The
* copy to the pmos reference is cascoded from a two-diode stack, because its drain sits up to
* 0.35 V above the diode's and a plain copy ran 6% high at tt and 13% at fast_hot. The bench's
* 100 kohm takes 4.5 to 7.4 uA of the 100 uA.
xmrc iref iref rmid vss sg13_lv_nmos w=160u l=2u ng=16 ad=27.2p as=27.2p pd=160u ps=160u
xmr rmid rmid vss vss sg13_lv_nmos w=80u l=2u ng=8 ad=13.6p as=13.6p pd=80u ps=80u
xmrp rp rmid vss vss sg13_lv_nmos w=80u l=2u ng=8 ad=13.6p as=13.6p pd=80u ps=80u
xmrpc pb iref rp vss sg13_lv_nmos w=160u l=2u ng=16 ad=27.2p as=27.2p pd=160u ps=160u
xpb pb pb vcc vcc sg13_lv_pmos w=32.55u l=2u ng=4 ad=5.5p as=5.5p pd=32.55u ps=32.55u      $ 2% wide, centres the lines between slow_cold and fast_hot
xcpb pb vcc cap_cmim w=20u l=20u
xcr rmid vss cap_cmim w=10u l=10u

* CASCODE GATE REPLICA
* qv is a pair emitter at the oscillator pair's current density (0.235 mA a stripe), so ev sits
* where the pairs' emitter nodes do, and mcv puts one cascode Vgs on top of it.
xqv vcc vbb ev vss npn13G2 Nx=1
xmev ev rmid vss vss sg13_lv_nmos w=268u l=2u ng=26 ad=45.6p as=45.6p pd=268u ps=268u      $ 335 uA
xmcv vc vc ev vss sg13_lv_nmos w=120u l=0.13u ng=24 ad=20.4p as=20.4p pd=120u ps=120u
xpvc vc pb vcc vcc sg13_lv_pmos w=32u l=2u ng=4 ad=5.4p as=5.4p pd=32u ps=32u      $ 100 uA
xcvc vc vss cap_cmim w=20u l=20u

* TAIL LINES
* Master widths are whole 10 um fingers at 0.433 uA a square. ndrv's master carries 1.1 mA, so a
* driver unit's gate charge settles within a clock.
xmtl ntail ntail vc pb vcc vss bias_master w=30u
xctl ntail vss cap_cmim w=20u l=20u      $ 0.6 pF, holds the line against the steering kick
xmbuf nbuf nbuf vc pb vcc vss bias_master w=60u
xmdrv ndrv ndrv vc pb vcc vss bias_master w=330u
* The detector's tails run at L = 0.5 um, where the kit's 2 nm length mismatch moves their
* current far less than at 0.13 um.
xmdet ndet ndet vc pb vcc vss bias_master w=120u length=0.5u wp=33.1u wc=124u      $ 240 squares at 103 uA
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
xrg qbe vss vss rppd w=2u l=1.2u b=0      $ 190 ohm
xpvb qbe pb vcc vcc sg13_lv_pmos w=144u l=2u ng=18 ad=24.5p as=24.5p pd=144u ps=144u      $ 450 uA
xcbb vbb vss cap_cmim w=50u l=50u      $ 3.75 pF

* CASCODE GATES
* vcc - 150 mV from 100 uA in 1.5 kohm
xrcas vcc vcas vss rppd w=1u l=4.7u b=0
xmsc vcas rmid vss vss sg13_lv_nmos w=80u l=2u ng=8 ad=13.6p as=13.6p pd=80u ps=80u
xccas vcas vss cap_cmim w=30u l=30u

* REPLICA BASES
* vcc - 50 mV: 65 uA here and the 87 uA of the vref branch in 250 ohm
xrdb vcc vdb vss rppd w=2u l=1.92u b=0
xmsd vdb rmid vss vss sg13_lv_nmos w=56u l=2u ng=6 ad=9.5p as=9.5p pd=56u ps=56u      $ 65 uA
xcdb vdb vss cap_cmim w=30u l=30u

* QUAD GATE COMMON MODE
* 80 uA in 6.2 kohm
xplo vlo_cm pb vcc vcc sg13_lv_pmos w=25.6u l=2u ng=4 ad=4.4p as=4.4p pd=25.6u ps=25.6u
xrlo vlo_cm vss vss rppd w=1u l=24u b=0
xclo vlo_cm vss cap_cmim w=18u l=18u

* DETECTOR THRESHOLD
* vref = vdb - voff with voff = ra/(ra+rb) vbe + (r4 + ra||rb)/r2 dvbe.
* ra, rb and r4 are a least-squares fit to the voff that puts the detector's threshold at 505 mV
* at the locked and crossed corners, about 152 mV at tt. The fit leaves up to 5 mV of voff at the
* crossings, most of it from the HBT corner through the followers' Vbe at the 60 GHz peak.
* A diode under vdb with a divider across it gives the vbe part at vt, and the dvbe current of
* the 8:1 pair, pulled through r4, adds the ptat part. The kit draws one area mismatch per
* npn13G2 instance whatever its Nx, so the diode and both sides of the pair are separate
* Nx = 1 instances (2 against 16), which cut the branch's offset at vref by about 2.
xqd1 vdb vdb vm vss npn13G2 Nx=1
xqd2 vdb vdb vm vss npn13G2 Nx=1
xrva vdb vt vss rppd w=1u l={ra/260*1u} b=0
xrvb vt vm vss rppd w=1u l={rb/260*1u} b=0
xmsm vm rmid vss vss sg13_lv_nmos w=64u l=2u ng=6 ad=10.8p as=10.8p pd=64u ps=64u      $ 80 uA
xr4 vt vref vss rppd w=1u l={r4/260*1u} b=0
xpptat vp1 pb vcc vcc sg13_lv_pmos w=2.14u l=2u ng=1 ad=0.72p as=0.72p pd=3.6u ps=3.6u      $ 6.7 uA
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
