* Oscillator core: cross-coupled npn13G2 pair, filtered tail, capacitor bank and varactor
.subckt osc_core cp cn bp bn vtune b0 b1 b2 b3 ntail en emitter tail_drain vcc vss

* PAIR
* Nx=10 keeps the current density low: Vbe 0.89 V at 3 mA, slow_cold
XQ1 cp bp emitter vss npn13G2 Nx=10
XQ2 cn bn emitter vss npn13G2 Nx=10

* TAIL
* W/L = 11000 carries 4.7 mA under the bias contract at code 0. R1 falls by half
* from code 0 to code 15, so binary segments switched with the bank add current
* with the code. At 105 C the pair's switching softens with kT/q, and with 0.2 mA
* a code step the top codes' base swing of about 175 mV left H3/H1 at 22 to 24%
* (ss_bcs_hot), so the segments carry 0.5 mA a code step. Code 0 gets no more,
* because its swing already takes the pair's Vce down to about 0.4 V, and 0.6 mA
* took the pair to 0.36 V at bank 15 (chain, fast_hot).
* drawn in two halves, one on each side of the axis
XMtaila tail_drain ntail vss vss sg13_lv_nmos w=715u l=0.13u ng=65 ad=107.25p as=107.25p pd=715u ps=715u
XMtailb tail_drain ntail vss vss sg13_lv_nmos w=715u l=0.13u ng=65 ad=107.25p as=107.25p pd=715u ps=715u
XMt0 t0 ntail vss vss sg13_lv_nmos w=150u l=0.13u ng=12 ad=22.5p as=22.5p pd=150u ps=150u
XMt0s tail_drain b0 t0 vss sg13_lv_nmos w=150u l=0.13u ng=12 ad=22.5p as=22.5p pd=150u ps=150u
XMt1 t1 ntail vss vss sg13_lv_nmos w=300u l=0.13u ng=24 ad=45.0p as=45.0p pd=300u ps=300u
XMt1s tail_drain b1 t1 vss sg13_lv_nmos w=300u l=0.13u ng=24 ad=45.0p as=45.0p pd=300u ps=300u
XMt2 t2 ntail vss vss sg13_lv_nmos w=600u l=0.13u ng=48 ad=90.0p as=90.0p pd=600u ps=600u
XMt2s tail_drain b2 t2 vss sg13_lv_nmos w=600u l=0.13u ng=48 ad=90.0p as=90.0p pd=600u ps=600u
XMt3 t3 ntail vss vss sg13_lv_nmos w=1200u l=0.13u ng=96 ad=180.0p as=180.0p pd=1200u ps=1200u
XMt3s tail_drain b3 t3 vss sg13_lv_nmos w=1200u l=0.13u ng=96 ad=180.0p as=180.0p pd=1200u ps=1200u
* 2 pF bypass, so the tail inductor alone sets the emitter node impedance near 40 GHz
XCtaila tail_drain vss cap_cmim w=25.75u l=25.75u
XCtailb tail_drain vss cap_cmim w=25.75u l=25.75u

* FIXED TANK CAPACITORS
* No fixed primary capacitor: the drawn collector wiring, about 11 fF a side to ground
* and the emitter, takes its place. The fixed secondary capacitor is smaller by the
* drawn base wiring, and sits in two halves with their plates crossed, so each base
* sees a top and a bottom plate.
XCsfixa bp bn cap_cmim w=20.2u l=20.2u
XCsfixb bn bp cap_cmim w=20.2u l=20.2u

* PRIMARY BANK
* One unit on each side per bit, with a differential switch and two pull-downs.
* The switches are sized for the third harmonic: narrower ones cost R3 at the
* bottom of the band. Fingers of 2.4 um or more keep the drawn source and drain straps
* 0.85 um apart, and the 1 um pull-downs are the narrowest finger the straps take.
* Each switch has an odd finger count, so both of its nodes carry one end stripe.
XCp0a cp p0a cap_cmim w=1.31u l=1.31u
XCp0b cn p0b cap_cmim w=1.31u l=1.31u
XMp0 p0a b0 p0b vss sg13_lv_nmos w=7.2u l=0.13u ng=3 ad=1.08p as=1.08p pd=7.2u ps=7.2u
XMp0a p0a b0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMp0b p0b b0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XCp1a cp p1a cap_cmim w=1.86u l=1.86u
XCp1b cn p1b cap_cmim w=1.86u l=1.86u
XMp1 p1a b1 p1b vss sg13_lv_nmos w=14.4u l=0.13u ng=5 ad=2.16p as=2.16p pd=14.4u ps=14.4u
XMp1a p1a b1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMp1b p1b b1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XCp2a cp p2a cap_cmim w=2.63u l=2.63u
XCp2b cn p2b cap_cmim w=2.63u l=2.63u
XMp2 p2a b2 p2b vss sg13_lv_nmos w=28.82u l=0.13u ng=11 ad=4.32p as=4.32p pd=28.82u ps=28.82u
XMp2a p2a b2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMp2b p2b b2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XCp3a cp p3a cap_cmim w=3.71u l=3.71u
XCp3b cn p3b cap_cmim w=3.71u l=3.71u
XMp3 p3a b3 p3b vss sg13_lv_nmos w=57.5u l=0.13u ng=23 ad=8.63p as=8.63p pd=57.5u ps=57.5u
XMp3a p3a b3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMp3b p3b b3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* SECONDARY BANK
* Units of 9.7 um a side. The switch is sized for Q near 12 when on; a wider one
* would leave more than 28% of the unit behind when off. The drawn switch adds
* source-drain capacitance, which the larger unit makes up in range. Odd finger
* counts, as on the primary.
XCs0a bp s0a cap_cmim w=9.7u l=9.7u
XCs0b bn s0b cap_cmim w=9.7u l=9.7u
XMs0 s0a b0 s0b vss sg13_lv_nmos w=58.63u l=0.13u ng=11 ad=8.8p as=8.8p pd=58.63u ps=58.63u
XMs0a s0a b0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4u ps=4u
XMs0b s0b b0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4u ps=4u
XCs1a bp s1a cap_cmim w=9.7u l=9.7u m=2
XCs1b bn s1b cap_cmim w=9.7u l=9.7u m=2
XMs1 s1a b1 s1b vss sg13_lv_nmos w=117.3u l=0.13u ng=23 ad=17.6p as=17.6p pd=117.3u ps=117.3u
XMs1a s1a b1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4u ps=4u
XMs1b s1b b1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4u ps=4u
XCs2a bp s2a cap_cmim w=9.7u l=9.7u m=4
XCs2b bn s2b cap_cmim w=9.7u l=9.7u m=4
XMs2 s2a b2 s2b vss sg13_lv_nmos w=234.53u l=0.13u ng=47 ad=35.2p as=35.2p pd=234.53u ps=234.53u
XMs2a s2a b2 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.2p as=1.2p pd=8u ps=8u
XMs2b s2b b2 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.2p as=1.2p pd=8u ps=8u
XCs3a bp s3a cap_cmim w=9.7u l=9.7u m=8
XCs3b bn s3b cap_cmim w=9.7u l=9.7u m=8
XMs3 s3a b3 s3b vss sg13_lv_nmos w=468.35u l=0.13u ng=95 ad=70.3p as=70.3p pd=468.35u ps=468.35u
XMs3a s3a b3 vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.2p as=1.2p pd=8u ps=8u
XMs3b s3b b3 vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.2p as=1.2p pd=8u ps=8u

* VARACTOR
* pmos gate on the base, well and diffusions on vtune: accumulation at vtune = 0
XMvp vtune bp vtune vtune sg13_lv_pmos w=71.6u l=0.5u ng=10 ad=10.7p as=10.7p pd=71.6u ps=71.6u
XMvn vtune bn vtune vtune sg13_lv_pmos w=71.6u l=0.5u ng=10 ad=10.7p as=10.7p pd=71.6u ps=71.6u

* STEERING
* While en is low the dummies' base sits at VCC, one vbb drop above the pair's, and they take
* most of the tail current, so the pair's loop gain stays under one. en pulls the base to 0 V
* and the current moves into the pair within about 0.1 ns, while the tail's drain barely moves.
* Two Nx = 10 dummies leave the pair 0.5 mA in standby at slow_cold (a kick decays with 0.27 ns);
* one left 1 mA and 0.7 ns. A single Nx = 20 instance stalls the HBT model at fast_hot.
XQd1 vcc dbase emitter vss npn13G2 Nx=10
XQd2 vcc dbase emitter vss npn13G2 Nx=10
XMi1n enb en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=2.7u ps=2.7u
XMi1p enb en vcc vcc sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=2.7u ps=2.7u
XMi2n enbuf enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=2.7u ps=2.7u
XMi2p enbuf enb vcc vcc sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.36p as=1.36p pd=10.7u ps=10.7u
* the falling edge of dbase starts the pair, so the last nmos is the wide one
XMi3n dbase enbuf vss vss sg13_lv_nmos w=16u l=0.13u ng=4 ad=2.7p as=2.7p pd=21.4u ps=21.4u
XMi3p dbase enbuf vcc vcc sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.36p as=1.36p pd=10.7u ps=10.7u
.ends osc_core
