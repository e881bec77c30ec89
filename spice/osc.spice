* Oscillator with its transformer tank and tail inductor
.subckt osc cp cn bp bn vtune b0 b1 b2 b3 ntail en vbb vct vcc vss
* s1 follows p1 at the lower resonance, so bn sits on s1 and each base swings
* against its own collector
* lp is 193 pH rather than the 250 pH of the tank equations. The primary bank moves the
* upper resonance less than the secondary moves the lower one, so at 105 C (ss_bcs_hot)
* bank 0 with vtune at VCC ran 5% under three times the fundamental and gave 19% H3/H1.
* The smaller lp lifts the upper resonance, and 3% more ls takes the band back down.
* fp and fs are the windings' own resonances with the extracted core and the buffer at
* bank 8 (make tank).
Xtank cp cn vct bn bp vbb transformer lp=193p ls=26.7p k=0.6 fp=50.56g fs=21.02g q=10
* Before the dummies, 150 pH resonated with the emitter node near 37 GHz at tt and 40 GHz at
* fast_hot, and 130 pH left H3/H1 at 22.5% at fast_hot. The dummies' emitters lower the
* resonance, and H3/H1 rose to 32.5% at worst (fast_hot), so 150 pH stays.
Xtail emitter tail_drain inductor l=150p f=40g q=10
Xcore cp cn bp bn vtune b0 b1 b2 b3 ntail en emitter tail_drain vcc vss osc_core
.ends osc
