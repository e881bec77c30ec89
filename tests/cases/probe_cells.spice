* Two leaf cells as a cell netlist gives them
.subckt pair c1 c2 b1 b2 e vss
xq1 c1 b1 e vss npn13G2 Nx=4
xq2 c2 b2 e vss npn13G2
+ Nx=4
xmt e g vss vss sg13_lv_nmos w=10u l=0.13u as=1p ad=1p ps=12u pd=12u
.ends pair

.subckt mirror out vcc vss
xqd vcc vcc out vss npn13G2 Nx=1
xr out vss vss rppd w=1u l=4u
.ends mirror
