.subckt driver inp inn lop lon loct g0 g1 g2 ndrv vcc vss

* PAIR
* Nx = 6 keeps Vbe near 0.95 V at slow_cold and the top code, so the tail
* still has 100 mV. Larger pairs load the buffer too much at 60 GHz.
xq1 c1 inp e vss npn13G2 Nx=6
xq2 c2 inn e vss npn13G2 Nx=6
cwe e vss 5f                                 $ wire

* FIXED TAIL
xm0 e ndrv vss vss sg13_lv_nmos w=1410u l=0.13u ng=141 as=120p ad=120p ps=1690u pd=1690u  $ I0 = 3.5 Iu, 4.7 mA

* SWITCHED UNITS
xmu0 e u0 vss vss sg13_lv_nmos w=403u l=0.13u ng=40 as=35p ad=35p ps=480u pd=480u         $ Iu = 1.33 mA
xmu1 e u1 vss vss sg13_lv_nmos w=806u l=0.13u ng=80 as=70p ad=70p ps=970u pd=970u         $ 2 Iu
xmu2 e u2 vss vss sg13_lv_nmos w=1612u l=0.13u ng=160 as=140p ad=140p ps=1930u pd=1930u   $ 4 Iu

* UNIT GATE SWITCHES
* A transmission gate joins each unit gate to ndrv, and a pull-down holds it at
* vss when the bit is low. Switch widths scale with the unit's gate capacitance.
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
xct c1 c2 cap_cmim w=4u l=4u                 $ 24 fF
xrq c1 c2 vss rppd w=2u l=1u                 $ 160 ohm, loaded Q and code span
cwc1 c1 vss 4f                               $ wire
cwc2 c2 vss 4f                               $ wire
cwlp lop vss 4f                              $ wire
cwln lon vss 4f                              $ wire
.ends driver
