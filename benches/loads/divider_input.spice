* PLL divider input: npn13G2 CML pair with a 1 mA tail, AC-coupled to the oscillator bases
.subckt divider_input inp inn vcc vss
XCa inp ga cap_cmim w=10u l=10u
XCb inn gb cap_cmim w=10u l=10u
* bases near 0.9 V at 1.2 V from a kit-resistor divider
XRta vcc ga vss rppd w=0.5u l=2u b=0
XRba ga vss vss rppd w=0.5u l=6u b=0
XRtb vcc gb vss rppd w=0.5u l=2u b=0
XRbb gb vss vss rppd w=0.5u l=6u b=0
XQa ca ga tail vss npn13G2 Nx=2
XQb cb gb tail vss npn13G2 Nx=2
XRca vcc ca vss rppd w=1u l=1.5u b=0
XRcb vcc cb vss rppd w=1u l=1.5u b=0
Itail tail vss dc 1m
.ends divider_input
