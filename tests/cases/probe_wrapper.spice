* Wrapper that only connects leaves
.subckt top vcc vss
xa ca cb ba bb em vss pair
xm em vcc vss mirror       $ mirror load
.ends top
