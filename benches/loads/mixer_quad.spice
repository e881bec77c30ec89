* MIXER SWITCHING QUAD
* Double-balanced quad, gates at lop/lon. Every source and drain node goes to
* ground through a 50 ohm port of the mixer.
.subckt mixer_quad lop lon vss
xm1 ifp lop rfp vss sg13_lv_nmos w=20u l=0.13u ng=10 as=3.4p ad=3.4p ps=26u pd=26u
xm2 ifn lon rfp vss sg13_lv_nmos w=20u l=0.13u ng=10 as=3.4p ad=3.4p ps=26u pd=26u
xm3 ifp lon rfn vss sg13_lv_nmos w=20u l=0.13u ng=10 as=3.4p ad=3.4p ps=26u pd=26u
xm4 ifn lop rfn vss sg13_lv_nmos w=20u l=0.13u ng=10 as=3.4p ad=3.4p ps=26u pd=26u

* PORTS
rrfp rfp vss 50
rrfn rfn vss 50
rifp ifp vss 50
rifn ifn vss 50
.ends mixer_quad
