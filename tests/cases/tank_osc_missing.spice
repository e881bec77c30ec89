* Oscillator with its transformer tank and tail inductor
.subckt osc cp cn bp bn vtune b0 b1 b2 b3 ntail en vbb vct vcc vss
Xtank cp cn vct bn bp vbb transformer lp=226p ls=25.99p k=0.6 fp=46.24g q=10
Xtail emitter tail_drain inductor l=150p f=40g q=10
Xcore cp cn bp bn vtune b0 b1 b2 b3 ntail en emitter tail_drain vcc vss osc_core
.ends osc
