.subckt buffer inp inn outp outn outct nbuf vcas vcc vss

* INPUT DIVIDER
xcsp inp bp cap_cmim w=3.2u l=3.2u           $ 15 fF, light load on the oscillator tank
xcsn inn bn cap_cmim w=3.2u l=3.2u
cwip inp vss 3f                              $ wire
cwin inn vss 3f                              $ wire

* 20 GHZ TRAP
* Series resonant at the fundamental across the bases, so the 20 GHz tone does
* not compress the pair. At 60 GHz the branch is inductive and cancels part of
* the base capacitance, which roughly doubles the divider's 60 GHz ratio.
xlt bp tm inductor l=255p f=20g q=10
xctr tm bn cap_cmim w=12.8u l=12.8u          $ 246 fF

* BASE BIAS
* The bases sit below vcc by a drop that grows with vcc - Vbe. The emitters stay
* near 0.1 V at slow_cold and the HBTs keep out of deep saturation under the
* cascode at fast_hot, where vcc is high and Vbe low.
xrdrop vcc bb vss rppd w=2u l=2u             $ 290 ohm
xqr bb bb br vss npn13G2 Nx=1
xrg br vss vss rppd w=1u l=5.5u              $ 1.5 kohm
xcbb bb vss cap_cmim w=20u l=20u             $ 0.6 pF
xrbp bb bp vss rppd w=1u l=4u                $ 1.1 kohm base feeds
xrbn bb bn vss rppd w=1u l=4u

* PAIR
xq1 c1 bp e vss npn13G2 Nx=4                 $ 1 mA a stripe
xq2 c2 bn e vss npn13G2 Nx=4
xmt e nbuf vss vss sg13_lv_nmos w=2420u l=0.13u ng=242 as=200p ad=200p ps=2900u pd=2900u  $ 18600 squares, 8 mA
cwe e vss 5f                                 $ wire

* CASCODE
* Wider devices lower the collector by less than their drain capacitance costs
* the load. The HBTs still sit at Vce 0.22 to 0.36 V even with vcas at vcc.
xm1 d1 vcas c1 vss sg13_lv_nmos w=100u l=0.13u ng=20 as=15p ad=12p ps=130u pd=120u
xm2 d2 vcas c2 vss sg13_lv_nmos w=100u l=0.13u ng=20 as=15p ad=12p ps=130u pd=120u

* 60 GHZ LOAD
xtl d1 d2 vcc outp outn sct transformer lp=96p ls=58p k=0.7 fp=60g fs=60g
* A resistive center tap damps the common mode of the driver's bases, which
* otherwise oscillates near 62 GHz against the driver's own load.
xrct sct outct vss rppd w=2u l=0.5u          $ 80 ohm
xct d1 d2 cap_cmim w=4u l=4u                 $ 24 fF
xrq d1 d2 vss rppd w=2u l=4u                 $ 540 ohm, loaded Q
cwd1 d1 vss 4f                               $ wire
cwd2 d2 vss 4f                               $ wire
.ends buffer
