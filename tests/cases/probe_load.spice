.include probe_wrapper.spice
.subckt load inp vss
xql inp inp vss vss npn13G2 Nx=1
.ends load
