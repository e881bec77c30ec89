* DETECTOR AND REPLICA
* vref is a node voltage, vdb less the offset made in bias.spice (about 150 mV). The replica is the
* detector with its coupling capacitors on vss and its bias resistors on vdb, so both outputs sit
* at VCC - 50 mV - Vbe when the quad swing is at the target.
* The input divider is two cmim, so its ratio holds over the capacitor corner. The HBT bases are
* about 10 fF of the 123 fF node, so the HBT corner moves the ratio by under 2%. The shunt keeps
* the load on each quad gate at 16.5 fF (16.7 fF with the old 61 fF coupling and no shunt, tt),
* because the driver's 60 GHz load is tuned with it.
* The kit draws the npn13G2 area mismatch once per instance whatever its Nx, so each follower side
* is two separate Nx = 1 instances. With four, the HBTs could be a fifth of the node at the same
* load only with a divider ratio near 0.2.
* The tails run at 0.13 mA. The followers' Vbe at the 60 GHz peak follows the HBT corner, and at
* 0.5 mA it moved the threshold 40% more. The tails stay at L = 0.5 um, where the kit's 2 nm
* length mismatch moves their current far less than at 0.13 um.

.subckt detector lop lon vdb vref ndet detp detn vcc vss

* detector
xcp lop bp cap_cmim w=8.23u l=8.23u      $ 103 fF
xcn lon bn cap_cmim w=8.23u l=8.23u
xsp bp vss cap_cmim w=2.18u l=2.18u      $ 7.5 fF shunt
xsn bn vss cap_cmim w=2.18u l=2.18u
cwp bp vss 2f      $ wire
cwn bn vss 2f      $ wire
xrp vref bp vss rppd w=0.5u l=9.6u b=0      $ 5 kohm
xrn vref bn vss rppd w=0.5u l=9.6u b=0
xqp1 vcc bp detp vss npn13G2 Nx=1
xqp2 vcc bp detp vss npn13G2 Nx=1
xqn1 vcc bn detp vss npn13G2 Nx=1
xqn2 vcc bn detp vss npn13G2 Nx=1
xchp detp vss cap_cmim w=26u l=26u      $ 1 pF hold, 1 mV ripple
xmtp detp ndet vss vss sg13_lv_nmos w=150u l=0.5u ng=15 ad=25.5p as=25.5p pd=150u ps=150u      $ 300 squares, 0.13 mA
cwd detp vss 5f      $ wire

* replica
xcp2 vss bp2 cap_cmim w=8.23u l=8.23u
xcn2 vss bn2 cap_cmim w=8.23u l=8.23u
xsp2 bp2 vss cap_cmim w=2.18u l=2.18u
xsn2 bn2 vss cap_cmim w=2.18u l=2.18u
cwp2 bp2 vss 2f      $ wire
cwn2 bn2 vss 2f      $ wire
xrp2 vdb bp2 vss rppd w=0.5u l=9.6u b=0
xrn2 vdb bn2 vss rppd w=0.5u l=9.6u b=0
xqp3 vcc bp2 detn vss npn13G2 Nx=1
xqp4 vcc bp2 detn vss npn13G2 Nx=1
xqn3 vcc bn2 detn vss npn13G2 Nx=1
xqn4 vcc bn2 detn vss npn13G2 Nx=1
xchn detn vss cap_cmim w=26u l=26u
xmtn detn ndet vss vss sg13_lv_nmos w=150u l=0.5u ng=15 ad=25.5p as=25.5p pd=150u ps=150u
cwr detn vss 5f      $ wire
.ends
