* DETECTOR AND REPLICA
* vref is a node voltage, vdb less the offset made in bias.spice (about 125 mV). The replica is the
* detector with its coupling capacitors on vss and its bias resistors on vdb, so both outputs sit
* at VCC - 50 mV - Vbe when the quad swing is at the target.
* Each follower is four separate Nx=1 instances, because the kit draws the npn13G2 area mismatch
* (10%) once per instance whatever its Nx. Four halve the Vbe mismatch of the detector against
* the replica. The tails run at L = 0.5 um: at 0.13 um the kit's 2 nm length mismatch, which does
* not shrink with area, set most of the offset.

.subckt detector lop lon vdb vref ndet detp detn vcc vss

* detector
xcp lop bp cap_cmim w=6.4u l=6.4u      $ 61 fF, makes up for the base capacitance of four HBTs
xcn lon bn cap_cmim w=6.4u l=6.4u
cwp bp vss 2f      $ wire
cwn bn vss 2f      $ wire
xrp vref bp vss rppd w=0.5u l=9.6u b=0      $ 5 kohm
xrn vref bn vss rppd w=0.5u l=9.6u b=0
xqp1 vcc bp detp vss npn13G2 Nx=1
xqp2 vcc bp detp vss npn13G2 Nx=1
xqp3 vcc bp detp vss npn13G2 Nx=1
xqp4 vcc bp detp vss npn13G2 Nx=1
xqn1 vcc bn detp vss npn13G2 Nx=1
xqn2 vcc bn detp vss npn13G2 Nx=1
xqn3 vcc bn detp vss npn13G2 Nx=1
xqn4 vcc bn detp vss npn13G2 Nx=1
xchp detp vss cap_cmim w=26u l=26u      $ 1 pF hold, 4 mV ripple at 0.5 mA
xmtp detp ndet vss vss sg13_lv_nmos w=580u l=0.5u ng=58 ad=98.6p as=98.6p pd=580u ps=580u      $ 1160 squares, 0.5 mA
cwd detp vss 5f      $ wire

* replica
xcp2 vss bp2 cap_cmim w=6.4u l=6.4u
xcn2 vss bn2 cap_cmim w=6.4u l=6.4u
cwp2 bp2 vss 2f      $ wire
cwn2 bn2 vss 2f      $ wire
xrp2 vdb bp2 vss rppd w=0.5u l=9.6u b=0
xrn2 vdb bn2 vss rppd w=0.5u l=9.6u b=0
xqp5 vcc bp2 detn vss npn13G2 Nx=1
xqp6 vcc bp2 detn vss npn13G2 Nx=1
xqp7 vcc bp2 detn vss npn13G2 Nx=1
xqp8 vcc bp2 detn vss npn13G2 Nx=1
xqn5 vcc bn2 detn vss npn13G2 Nx=1
xqn6 vcc bn2 detn vss npn13G2 Nx=1
xqn7 vcc bn2 detn vss npn13G2 Nx=1
xqn8 vcc bn2 detn vss npn13G2 Nx=1
xchn detn vss cap_cmim w=26u l=26u
xmtn detn ndet vss vss sg13_lv_nmos w=580u l=0.5u ng=58 ad=98.6p as=98.6p pd=580u ps=580u
cwr detn vss 5f      $ wire
.ends
