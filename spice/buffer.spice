.subckt buffer inp inn outp outn outct nbuf vcas vcc vss

* INPUT DIVIDER
* The base node must stay capacitive at 60 GHz, well off series resonance with
* the coupling capacitor: a near series resonance (base node inductive through the
* trap) loaded the tank's upper resonance with about 50 ohm a side and cut H3/H1
* at the collectors to 11%. The divider's 60 GHz ratio is now about 0.4, with
* about 1 kohm a side of loading.
xcsp inp bp cap_cmim w=3.6u l=3.6u           $ 19 fF
xcsn inn bn cap_cmim w=3.6u l=3.6u
* The tank's upper resonance sits above three times the fundamental at vtune = 0.
* About 12 fF more on each collector brings it down onto the third harmonic
* at the high bank codes, and more starts to cost the low codes at vtune = VCC.
xcap inp vss cap_cmim w=2.8u l=2.8u          $ 12 fF
xcan inn vss cap_cmim w=2.8u l=2.8u
cwip inp vss 3f                              $ wire
cwin inn vss 3f                              $ wire

* 20 GHZ TRAP
* Series resonant at the fundamental across the bases, so the 20 GHz tone does
* not compress the pair. A high-impedance trap (large L, small C) is less
* inductive at 60 GHz than the base capacitance, so the base node stays capacitive.
xlt bp tm inductor l=1000p f=20g q=10
xctr tm bn cap_cmim w=6.48u l=6.48u          $ 64 fF, resonant with 1 nH at 20 GHz

* BASE BIAS
* The bases sit below vcc by a drop that grows with vcc - Vbe, which keeps the
* emitters near 0.1 V at slow_cold and the tail saturated.
xrdrop vcc bb vss rppd w=2u l=2u             $ 290 ohm
xqr bb bb br vss npn13G2 Nx=1
xrg br vss vss rppd w=1u l=5.5u              $ 1.5 kohm
xcbb bb vss cap_cmim w=20u l=20u             $ 0.6 pF
xrbp bb bp vss rppd w=1u l=4u                $ 1.1 kohm base feeds
xrbn bb bn vss rppd w=1u l=4u

* PAIR
xq1 c1 bp e vss npn13G2 Nx=4                 $ 0.5 mA a stripe at rest
xq2 c2 bn e vss npn13G2 Nx=4
xmt e nbuf vss vss sg13_lv_nmos w=1210u l=0.13u ng=121 as=100p ad=100p ps=1450u pd=1450u  $ 9300 squares, 4 mA
cwe e vss 5f                                 $ wire

* COLLECTOR FEEDS
* The collectors draw their bias from vcc through chokes and hand only the
* signal current to the cascode, so the HBTs keep Vce above 0.65 V at every
* corner. An nmos cascode in series under vcc left them at 0.2 to 0.4 V,
* because its gate can't rise above vcc.
xlc1 vcc c1 inductor l=120p f=60g q=10
xlc2 vcc c2 inductor l=120p f=60g q=10
xcc1 c1 s1 cap_cmim w=12u l=12u              $ 216 fF
xcc2 c2 s2 cap_cmim w=12u l=12u
cwc1 c1 vss 3f                               $ wire
cwc2 c2 vss 3f                               $ wire

* CASCODE
* The cascode runs on its own current from a mirror slave behind the source
* chokes, which hide the slave's drain capacitance at 60 GHz. That current
* limits the 60 GHz swing and sets the gain more than the pair's tail does.
* At 8.4 mA it adds about 2 dB of gain with slow HBTs at 105 C, where the
* driver is still linear.
xm1 d1 vcas s1 vss sg13_lv_nmos w=90u l=0.13u ng=18 as=13p ad=11p ps=117u pd=108u
xm2 d2 vcas s2 vss sg13_lv_nmos w=90u l=0.13u ng=18 as=13p ad=11p ps=117u pd=108u
xls1 s1 sk inductor l=120p f=60g q=10
xls2 s2 sk inductor l=120p f=60g q=10
xmk sk nbuf vss vss sg13_lv_nmos w=2580u l=0.13u ng=258 as=222p ad=222p ps=3096u pd=3096u  $ 8.4 mA for both cascodes
xccas vcas vss cap_cmim w=20u l=20u          $ 0.6 pF, cascode gates
cws1 s1 vss 4f                               $ wire
cws2 s2 vss 4f                               $ wire

* 60 GHZ LOAD
xtl d1 d2 vcc outp outn sct transformer lp=96p ls=58p k=0.7 fp=60g fs=60g
* A resistive center tap damps the common mode of the driver's bases, which
* otherwise oscillates near 62 GHz against the driver's own load.
xrct sct outct vss rppd w=2u l=0.5u          $ 80 ohm
xct d1 d2 cap_cmim w=4u l=4u                 $ 24 fF
xrq d1 d2 vss rppd w=2u l=16u                $ 2.1 kohm, loaded Q, raised to win back the gain of the lighter input divider
cwd1 d1 vss 4f                               $ wire
cwd2 d2 vss 4f                               $ wire
.ends buffer
