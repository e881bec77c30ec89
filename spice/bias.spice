* CONTROL LOGIC

.subckt bias_inv y a vcc vss wn=2u
xp y a vcc vcc sg13_lv_pmos w={2*wn} l=0.13u ng={max(1,floor(wn))} ad={wn*0.34u} as={wn*0.34u} pd={2*wn} ps={2*wn}
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u ng={max(1,floor(wn/2u))} ad={wn*0.17u} as={wn*0.17u} pd={wn} ps={wn}
.ends

.subckt bias_nand y a b vcc vss wn=4u
xpa y a vcc vcc sg13_lv_pmos w={wn} l=0.13u ng={max(1,floor(wn/2u))} ad={wn*0.17u} as={wn*0.17u} pd={wn} ps={wn}
xpb y b vcc vcc sg13_lv_pmos w={wn} l=0.13u ng={max(1,floor(wn/2u))} ad={wn*0.17u} as={wn*0.17u} pd={wn} ps={wn}
xna y a mid vss sg13_lv_nmos w={wn} l=0.13u ng={max(1,floor(wn/2u))} ad={wn*0.17u} as={wn*0.17u} pd={wn} ps={wn}
xnb mid b vss vss sg13_lv_nmos w={wn} l=0.13u ng={max(1,floor(wn/2u))} ad={wn*0.17u} as={wn*0.17u} pd={wn} ps={wn}
.ends

* MIRROR LOOP
* One replica of the tail half circuit: the sense nmos sits under an npn13G2 with its base at vbb,
* so its drain follows the slave's emitter node at every corner. The collector current is copied
* by a wide pmos pair (weak inversion, so the collector stays 0.3 V above the emitter node at
* slow_cold) and compared with the reference at node t, whose pmos diode drives the pull-up mpu
* (k times wider). The extra 10% of reference current and the pull-down mpdn (k times that) keep
* mpd conducting at rest and cancel in the equilibrium. mpd is sized so that t sits near x, which
* gives both halves of the 1:1 pmos mirror the same drain voltage.
* The equilibrium still moves by about +-12% from slow_cold to fast_hot. Most of it comes from the
* sense npn running at a third of the density of the pairs (its emitter node sits higher, and the
* L = 0.13 um sense gains more from DIBL when cold) and from the k ratio moving with drain voltage.
* s scales every device; the start-up copy runs at s = 10 or more.
* Switching a mirror slave moves charge on the shared iref gate line: a drain switch pushes it up
* (triode to saturation) and a source switch pulls it down (cutoff to saturation). The dummies at
* the iref pin take up what is left.

.subckt bias_loop g on onb nref vbb vcc vss s=1 ws=30u cd=33f k=5 wps=40u ck=0
* sense
xqs x vbb d vss npn13G2 Nx={max(1,floor(s))}
xcd d vss cap_cmim w={sqrt(max(s*cd,1f)/1.5f)*1u} l={sqrt(max(s*cd,1f)/1.5f)*1u}      $ scaled copy of the slave's drain capacitance
xms d g vss vss sg13_lv_nmos w={s*ws} l=0.13u ng={max(1,floor(s*ws/5u))} ad={s*ws*0.17u} as={s*ws*0.17u} pd={s*ws} ps={s*ws}
xmps x x vcc vcc sg13_lv_pmos w={s*wps} l=0.13u ng={max(1,floor(s*wps/5u))} ad={s*wps*0.17u} as={s*wps*0.17u} pd={s*wps} ps={s*wps}
xmps2 t x vcc vcc sg13_lv_pmos w={s*wps} l=0.13u ng={max(1,floor(s*wps/5u))} ad={s*wps*0.17u} as={s*wps*0.17u} pd={s*wps} ps={s*wps}
* reference, 0.1 mA plus 10% per unit, less 4% to centre the corners
xmref s1 nref vss vss sg13_lv_nmos w={s*1.27u} l=0.3u ng={max(1,floor(s))} ad={s*0.43p} as={s*0.43p} pd={s*2u} ps={s*2u}
xmen1 t on s1 vss sg13_lv_nmos w={s*16u} l=0.13u ng={max(1,floor(s*4))} ad={s*2.7p} as={s*2.7p} pd={s*16u} ps={s*16u}      $ wide, so mref sees the drain voltage of the iref diode
* output
xmpd t t vcc vcc sg13_lv_pmos w={s*wps/8} l=0.13u ng={max(1,floor(s*wps/40u))} ad={s*wps*0.02u} as={s*wps*0.02u} pd={s*wps/8} ps={s*wps/8}
xmpu g t vcc vcc sg13_lv_pmos w={s*k*wps/8} l=0.13u ng={max(1,floor(s*k*wps/40u))} ad={s*k*wps*0.02u} as={s*k*wps*0.02u} pd={s*k*wps/8} ps={s*k*wps/8}
xmoff t on vcc vcc sg13_lv_pmos w={s*1u} l=0.13u ng=1 ad={s*0.34p} as={s*0.34p} pd={s*1.7u} ps={s*1.7u}
xck t onb cap_cmim w={sqrt(max(ck,1f)/1.5f)*1u} l={sqrt(max(ck,1f)/1.5f)*1u}      $ kicks t down at turn-on
xmpdn g nref s2 vss sg13_lv_nmos w={s*k*0.12u} l=0.3u ng={max(1,floor(s))} ad={s*k*0.04p} as={s*k*0.04p} pd={s*k*0.6u} ps={s*k*0.6u}
xmen2 s2 on vss vss sg13_lv_nmos w={s*4u} l=0.13u ng={max(1,floor(s))} ad={s*1.4p} as={s*1.4p} pd={s*4u} ps={s*4u}
.ends

* TAIL LINE
* A permanent loop and a start-up copy sb times larger that is on for about 1 ns after en.
* rz puts a zero in both loops against the line capacitance.

.subckt bias_line g en enb bst bstb nref vbb vcc vss ws=30u cd=33f k=5 sm=1 sb=10 rz=30 ck=60f
xrz gs g vss rppd w=20u l={20u*rz/260} b=0
xmain gs en enb nref vbb vcc vss bias_loop s={sm} ck=0 ws={ws} cd={cd} k={k}
xboost gs bst bstb nref vbb vcc vss bias_loop s={sb} ck={sb*ck} ws={ws} cd={cd} k={k}
xmdn g enb vss vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.7p as=1.7p pd=10u ps=10u      $ holds the tail off
.ends

* BIAS NETWORK

.subckt bias iref en ntail nbuf ndrv ndet vbb vcas vdb vref vlo_cm vcc vss ra=2.64k rb=17.36k r4=1.05k r2=8k iptat=6.7u wcen=4u wcbs=10u

* reference input, always on (the bench current has nowhere else to go)
* Every nmos mirror runs at L = 0.3 um to keep the gate area on this 0.1 mA diode small: the
* enable switches change the channel charge of the slaves and kick the line.
xmr iref iref vss vss sg13_lv_nmos w=1.2u l=0.3u ng=1 ad=0.4p as=0.4p pd=1.9u ps=1.9u
xmcen enb iref enb vss sg13_lv_nmos w={wcen} l=0.3u ng=1 ad=0.2p as=0.2p pd=1.3u ps=1.3u      $ channel charge against the en kick
xmcbs bstb iref bstb vss sg13_lv_nmos w={wcbs} l=0.3u ng=1 ad=0.2p as=0.2p pd=1.3u ps=1.3u      $ same for the start-up copies
cw1 iref vss 5f      $ wire

* enable and start-up pulse
xi1 enb en vcc vss bias_inv wn=8u
xi2 enbuf enb vcc vss bias_inv wn=8u
xrd enbuf endl vss rppd w=0.5u l=15.4u b=0      $ 8 kohm
xcd endl vss cap_cmim w=10u l=10u      $ with rd about 1 ns of start-up
xi3 late1 endl vcc vss bias_inv wn=2u
xi4 late2 late1 vcc vss bias_inv wn=2u
xi5 lateb late2 vcc vss bias_inv wn=2u
xn1 bstn en lateb vcc vss bias_nand wn=8u      $ straight from the pin, the buffered enables are slow
xi6 bst bstn vcc vss bias_inv wn=16u
xi7 bstb1 bstn vcc vss bias_inv wn=8u
xi8 bstb bstb1 vcc vss bias_inv wn=32u
cw2 bst vss 20f      $ wire
cw3 bstb vss 20f      $ wire

* tail lines (N squares carry N x 0.43 uA)
* The oscillator's sense is 25% wider, because its line ran 19 to 30% above 0.43 uA a square
* at the three corners and took the pair under 0.4 V of Vce.
xtail ntail enbuf enb bst bstb iref vbb vcc vss bias_line ws=37.5u cd=41f sm=1 sb=5 rz=60 ck=20f
xbuf nbuf enbuf enb bst bstb iref vbb vcc vss bias_line ws=30u cd=5f sm=1 sb=6 rz=45 ck=20f
xdrv ndrv enbuf enb bst bstb iref vbb vcc vss bias_line ws=30u cd=5f sm=10 sb=5 rz=40 ck=20f      $ 1 mA permanent master, the gain step kicks ndrv
xdet ndet enbuf enb bst bstb iref vbb vcc vss bias_line ws=30u cd=5f sm=1 sb=2 rz=300 ck=20f
cw4 ntail vss 50f      $ wire
cw5 nbuf vss 50f      $ wire
cw6 ndrv vss 50f      $ wire
cw7 ndet vss 30f      $ wire

* vbb and vcas string: 0.5 mA through 100 + 200 ohm (vcc - 50 mV, vcc - 150 mV)
xra vcc vbb vss rppd w=4u l=1.15u b=0      $ 75 ohm drawn, 100 ohm with the heads
xrb vbb vcas vss rppd w=2u l=1.2u b=0      $ 200 ohm with the heads, sets vcas
xms1 sv1 iref vss vss sg13_lv_nmos w=6u l=0.3u ng=2 ad=1p as=1p pd=6u ps=6u
xme1 vcas enbuf sv1 vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.7p as=1.7p pd=10u ps=10u
xcbb vbb vss cap_cmim w=50u l=50u      $ 3.75 pF
xccas vcas vss cap_cmim w=30u l=30u

* vdb: 0.1 mA plus the 90 uA of the vref branch through 250 ohm
xrdb vcc vdb vss rppd w=2u l=1.92u b=0      $ 250 ohm
xms2 sv2 iref vss vss sg13_lv_nmos w=1.2u l=0.3u ng=1 ad=0.4p as=0.4p pd=1.9u ps=1.9u
xme2 vdb enbuf sv2 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=2.7u ps=2.7u
xcdb vdb vss cap_cmim w=30u l=30u

* pmos reference for the vref stack and vlo_cm
xmp0 pb pb vcc vcc sg13_lv_pmos w=8u l=1u ng=2 ad=1.4p as=1.4p pd=8u ps=8u
xms3 sv3 iref vss vss sg13_lv_nmos w=1.2u l=0.3u ng=1 ad=0.4p as=0.4p pd=1.9u ps=1.9u
xme3 pb enbuf sv3 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=2.7u ps=2.7u

* vlo_cm: 80 uA in 6.2 kohm
xmp1 vlo_cm pb vcc vcc sg13_lv_pmos w=8u l=1u ng=2 ad=1.4p as=1.4p pd=8u ps=8u
xrlo vlo_cm vss vss rppd w=1u l=24u b=0      $ 6.2 kohm
xclo vlo_cm vss cap_cmim w=18u l=18u

* vref = vdb - voff with voff = ra/(ra+rb) vbe + (r4 + ra||rb)/r2 dvbe
* a diode below vdb with a divider across it gives the vbe part at node vt, and the dvbe current
* of the 8:1 pair, pulled through r4, adds the ptat part
xqd vdb vdb vm vss npn13G2 Nx=1
xrva vdb vt vss rppd w=1u l={ra/260*1u} b=0
xrvb vt vm vss rppd w=1u l={rb/260*1u} b=0
xmsm sm iref vss vss sg13_lv_nmos w=0.96u l=0.3u ng=1 ad=0.33p as=0.33p pd=1.7u ps=1.7u      $ 80 uA
xmem vm enbuf sm vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=2.7u ps=2.7u
xr4 vt vref vss rppd w=1u l={r4/260*1u} b=0
xmp3 vp1 pb vcc vcc sg13_lv_pmos w={8u*iptat/100u} l=1u ng=1 ad=0.3p as=0.3p pd=1.5u ps=1.5u
xq1 vp1 vp1 vss vss npn13G2 Nx=1
xq8 vref vp1 ve8 vss npn13G2 Nx=8
xr2 ve8 vss vss rppd w=1u l={r2/260*1u} b=0
xcref vref vss cap_cmim w=12u l=12u
.ends
