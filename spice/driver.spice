.subckt driver inp inn lop lon loct g0 g1 g2 ndrv vcc vss

* PAIR
* Nx = 6 keeps Vbe near 0.95 V at slow_cold and the top code, so the tail
* still has 100 mV. Larger pairs load the buffer too much at 60 GHz.
xq1 c1 inp e vss npn13G2 Nx=6
xq2 c2 inn e vss npn13G2 Nx=6
cwe e vss 5f                                 $ wire

* FIXED TAIL
* The tail is kept small. At 14 mA the pair's diffusion capacitance loaded the
* buffer so much that the quad amplitude barely rose with the code (4.5 to 8 dB
* over the codes) and followed the HBTs' transit time. At 4.7 mA the pair
* switches fully with fast HBTs, where the tail then sets the amplitude, and
* stays linear with slow ones.
xm0 e ndrv vss vss sg13_lv_nmos w=448u l=0.13u ng=45 as=38.1p ad=38.1p ps=538u pd=538u   $ I0 = 1.48 mA

* SWITCHED UNITS
* The units are weighted 1 : 2.4 : 5.4 against I0 = 4 units rather than binary.
* That still keeps every code above the one below, and widens the span from
* 9.5 to 10 dB with no step over 2.1 dB where the pair is linear.
xmu0 e u0 vss vss sg13_lv_nmos w=112u l=0.13u ng=11 as=9.52p ad=9.52p ps=134u pd=134u       $ 0.37 mA
xmu1 e u1 vss vss sg13_lv_nmos w=266u l=0.13u ng=27 as=22.6p ad=22.6p ps=319u pd=319u       $ 0.88 mA
xmu2 e u2 vss vss sg13_lv_nmos w=602u l=0.13u ng=60 as=51.2p ad=51.2p ps=722u pd=722u       $ 1.99 mA

* UNIT GATE SWITCHES
* A transmission gate joins each unit gate to ndrv, and a pull-down holds it at
* vss when the bit is low.
xi0n g0b g0 vss vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xi0p g0b g0 vcc vcc sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xs0n ndrv g0 u0 vss sg13_lv_nmos w=5u l=0.13u as=1.5p ad=1.5p ps=10.6u pd=10.6u
xs0p ndrv g0b u0 vcc sg13_lv_pmos w=5u l=0.13u as=1.5p ad=1.5p ps=10.6u pd=10.6u
xs0d u0 g0b vss vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u

xi1n g1b g1 vss vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xi1p g1b g1 vcc vcc sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xs1n ndrv g1 u1 vss sg13_lv_nmos w=10u l=0.13u as=3p ad=3p ps=21u pd=21u
xs1p ndrv g1b u1 vcc sg13_lv_pmos w=10u l=0.13u as=3p ad=3p ps=21u pd=21u
xs1d u1 g1b vss vss sg13_lv_nmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u

xi2n g2b g2 vss vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xi2p g2b g2 vcc vcc sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xs2n ndrv g2 u2 vss sg13_lv_nmos w=20u l=0.13u as=6p ad=6p ps=41u pd=41u
xs2p ndrv g2b u2 vcc sg13_lv_pmos w=20u l=0.13u as=6p ad=6p ps=41u pd=41u
xs2d u2 g2b vss vss sg13_lv_nmos w=8u l=0.13u as=2.4p ad=2.4p ps=16.6u pd=16.6u

* 60 GHZ LOAD
xtl c1 c2 vcc lop lon lct transformer lp=132p ls=132p k=0.7 fp=60g fs=60g
xrct lct loct vss rppd w=2u l=0.5u           $ 80 ohm, damps the common mode
xct c1 c2 cap_cmim w=3.4u l=3.4u             $ 17 fF, centres the load between the band edges
xrq c1 c2 vss rppd w=2u l=8u                 $ 1.07 kohm
cwc1 c1 vss 4f                               $ wire
cwc2 c2 vss 4f                               $ wire
cwlp lop vss 4f                              $ wire
cwln lon vss 4f                              $ wire

* CORNER DAMPING
* A triode nmos across the quad gates, gate at vcc. It conducts most at
* ff, cold and 1.3 V, where the HBTs are fastest, and least at ss, hot and
* 1.1 V, so it narrows the amplitude's spread over the corners by about 1 dB.
xmq lop vcc lon vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
.ends driver
