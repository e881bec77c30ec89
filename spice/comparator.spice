* STRONGARM LATCH AND SR LATCH
* pmos inputs because detp and detn sit near 0.1 V at slow_cold. The latch resets low while clk
* is low and decides on the rising clk edge.

.subckt comp_inv y a vcc vss wn=1u
xp y a vcc vcc sg13_lv_pmos w={2*wn} l=0.13u ng=1 ad={wn*0.68p/1u} as={wn*0.68p/1u} pd={2*wn+0.7u} ps={2*wn+0.7u}
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34p/1u} as={wn*0.34p/1u} pd={wn+0.7u} ps={wn+0.7u}
.ends

.subckt comp_nand y a b vcc vss
xpa y a vcc vcc sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=1.7u ps=1.7u
xpb y b vcc vcc sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=1.7u ps=1.7u
xna y a mid vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=1.7u ps=1.7u
xnb mid b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=1.7u ps=1.7u
.ends

.subckt comparator detp detn clk dec vcc vss

* clock
xck1 clkb clk vcc vss comp_inv wn=6u
cwc clkb vss 3f      $ wire

* strongarm
xmt tn clkb vcc vcc sg13_lv_pmos w=32u l=0.13u ng=8 ad=5.4p as=5.4p pd=32u ps=32u
xm1 p detp tn vcc sg13_lv_pmos w=48u l=0.26u ng=12 ad=8.2p as=8.2p pd=48u ps=48u      $ 12 um2 per side, offset
xm2 q detn tn vcc sg13_lv_pmos w=48u l=0.26u ng=12 ad=8.2p as=8.2p pd=48u ps=48u
xm3 xp xn p vcc sg13_lv_pmos w=8u l=0.26u ng=2 ad=1.4p as=1.4p pd=8u ps=8u
xm4 xn xp q vcc sg13_lv_pmos w=8u l=0.26u ng=2 ad=1.4p as=1.4p pd=8u ps=8u
xm5 xp xn vss vss sg13_lv_nmos w=12u l=0.26u ng=3 ad=2p as=2p pd=12u ps=12u
xm6 xn xp vss vss sg13_lv_nmos w=12u l=0.26u ng=3 ad=2p as=2p pd=12u ps=12u
xr1 p clkb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=1.7u ps=1.7u
xr2 q clkb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=1.7u ps=1.7u
xr3 xp clkb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=1.7u ps=1.7u
xr4 xn clkb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=1.7u ps=1.7u
cwp xp vss 2f      $ wire
cwn xn vss 2f      $ wire

* SR latch, set when detp wins
xis sb xn vcc vss comp_inv wn=1u
xir rb xp vcc vss comp_inv wn=1u
xn1 q1 sb q1b vcc vss comp_nand
xn2 q1b rb q1 vcc vss comp_nand
xio dec q1b vcc vss comp_inv wn=2u
cwd dec vss 5f      $ wire
.ends
