* Oscillator with its transformer tank and tail inductor
.subckt osc cp cn bp bn vtune b0 b1 b2 b3 ntail vbb vcc vss
* s1 follows p1 at the lower resonance, so bn sits on s1 and each base swings
* against its own collector
Xtank cp cn vcc bn bp vbb transformer lp=250p ls=25.99p k=0.6 fp=46.24g fs=21.43g q=10
* 130 pH resonates with about 120 fF on the emitter node (two HBT emitters and wire) near 40 GHz
Xtail emitter tail_drain inductor l=130p f=40g q=10
Xcore cp cn bp bn vtune b0 b1 b2 b3 ntail emitter tail_drain vss osc_core
.ends osc
