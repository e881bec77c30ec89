* Lumped transformer and inductor models (no inductor model in the kit)

* TRANSFORMER
* Each winding is two halves around its center tap. Halves on the same side
* (p1 with s1, p2 with s2) couple with k, so the differential mutual inductance
* is k*sqrt(lp*ls). Halves of one winding are left uncoupled so that the
* differential inductance is exactly lp (ls). Series R gives Q = q at the
* winding's own resonance f.
.subckt transformer p1 p2 pct s1 s2 sct lp=400p ls=30p k=0.6 fp=46g fs=21g q=10
Lpa p1 pa {lp/2}
Rpa pa pct {6.283185307*fp*lp/2/q}
Lpb pct pb {lp/2}
Rpb pb p2 {6.283185307*fp*lp/2/q}
Lsa s1 sa {ls/2}
Rsa sa sct {6.283185307*fs*ls/2/q}
Lsb sct sb {ls/2}
Rsb sb s2 {6.283185307*fs*ls/2/q}
Ka Lpa Lsa {k}
Kb Lpb Lsb {k}
.ends transformer

* INDUCTOR
.subckt inductor a b l=100p f=40g q=10
La a m {l}
Ra m b {6.283185307*f*l/q}
.ends inductor
