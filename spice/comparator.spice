* PREAMPLIFIER, STRONGARM LATCH AND SR LATCH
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

* preamplifier bias
* The reference current is (vcc - Vsg)/R and the loads are the same rppd, so the output common
* mode of both stages follows vcc - Vsg and leaves the latch's pmos inputs their headroom at
* slow_cold.
xmb nb nb vcc vcc sg13_lv_pmos w=4u l=1u ng=1 ad=1.4p as=1.4p pd=4.7u ps=4.7u
xrb nb vss vss rppd w=0.5u l=62u b=0      $ 32 kohm, 20 uA at tt
xmt1 ts1 nb vcc vcc sg13_lv_pmos w=16u l=1u ng=4 ad=2.7p as=2.7p pd=16u ps=16u      $ 80 uA
xmt2 ts2 nb vcc vcc sg13_lv_pmos w=16u l=1u ng=4 ad=2.7p as=2.7p pd=16u ps=16u
cwt1 ts1 vss 2f      $ wire
cwt2 ts2 vss 2f      $ wire

* preamplifier, two stages of gain 3.5
* Weak inversion for the most gain at 0.2 V across the loads. The first pair sets the offset.
* ap follows detp and an follows detn.
xma1 an1 detp ts1 vcc sg13_lv_pmos w=80u l=0.25u ng=16 ad=13.6p as=13.6p pd=80u ps=80u      $ 20 um2 a side
xmb1 ap1 detn ts1 vcc sg13_lv_pmos w=80u l=0.25u ng=16 ad=13.6p as=13.6p pd=80u ps=80u
xrap1 ap1 vss vss rppd w=1u l=24u b=0      $ 6.2 kohm
xran1 an1 vss vss rppd w=1u l=24u b=0
xma2 an ap1 ts2 vcc sg13_lv_pmos w=40u l=0.25u ng=8 ad=6.8p as=6.8p pd=40u ps=40u
xmb2 ap an1 ts2 vcc sg13_lv_pmos w=40u l=0.25u ng=8 ad=6.8p as=6.8p pd=40u ps=40u
xrap ap vss vss rppd w=1u l=24u b=0
xran an vss vss rppd w=1u l=24u b=0
cwap1 ap1 vss 3f      $ wire
cwan1 an1 vss 3f      $ wire
cwap ap vss 3f      $ wire
cwan an vss 3f      $ wire

* clock
xck1 clkb clk vcc vss comp_inv wn=6u
cwc clkb vss 3f      $ wire

* strongarm
xmt tn clkb vcc vcc sg13_lv_pmos w=32u l=0.13u ng=8 ad=5.4p as=5.4p pd=32u ps=32u
xm1 p ap tn vcc sg13_lv_pmos w=24u l=0.26u ng=6 ad=4.1p as=4.1p pd=24u ps=24u      $ small, so the preamplifier settles in 0.5 ns
xm2 q an tn vcc sg13_lv_pmos w=24u l=0.26u ng=6 ad=4.1p as=4.1p pd=24u ps=24u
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
