* pexcell with a MOS line cut short
.subckt pexcell d g s vss ct cb
+ c b e o vdd
X0 d g s vss sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=4u l=0.13u pre_layout=0
X1 ct cb cap_cmim l=5u w=5u
X2 s g d vss sg13_lv_nmos ad=5p pd=6u as=7p ps=8u
X3 d g s vss sg13_lv_nmos ad=10p pd=20u as=30p ps=40u
+ w=4u l=0.13u pre_layout=0
X4 ct cb cap_cmim l=5u w=5u m=2
X5 cb ct cap_cmim l=5u w=5u
X6 ct cb cap_cmim l=5u w=2u
X7 d g s vss sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=4u l=0.26u pre_layout=0
X8 o g vdd vdd sg13_lv_pmos ad=0.5p pd=3u as=0.9p ps=5u w=2u l=0.13u ng=2 pre_layout=0
X9 o g vdd vdd sg13_lv_pmos ad=0.5p pd=3u as=0.9p ps=5u w=2u l=0.13u ng=2 pre_layout=0
XQ1 c b e vss npn13g2 nx=10
Cw0 cb ct 1.3942e-16
Cw1 d s 1.91779e-15
Cw2 g vss 7.2305e-16
Cw3 o vdd 1e-15
.ends pexcell
