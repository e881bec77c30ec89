# Design notes

Each entry is a failure met while designing, with its cause and the fix. Figures name the run that
showed them; every run here is a schematic simulation.

## Extraction buffer and driver

- The first 60 GHz loads resonated at 76 to 77 GHz. The first-guess inductances were too small, so
  they were scaled up.
- The 20 GHz tone at the buffer bases compressed the pair, and only 25 mV of 60 GHz reached the
  driver, with 22 dB of rejection. A 20 GHz series trap across the bases (255 pH with 246 fF) fixed it:
  about 195 mV of 60 GHz at the buffer output and over 60 dB of rejection in the two-tone bench.
  The trap loads the oscillator at 60 GHz with 250 to 370 ohm a side, which a stiff bench source hides.
- The driver oscillated in common mode near 62 GHz with a pair of Nx = 6 or more. Its base and
  collector tanks coupled in common mode through the transformer halves (0.77 V of common mode on
  the collectors). Neutralising capacitors did not help. 80 ohm in series with the center taps of both
  secondaries (outct and loct) damps the mode.
- The code span shrank to about 2x instead of 2.9x. The driver's 60 GHz input capacitance grows with
  its tail current and detunes the buffer secondary, and the driver is only partly switched at code 7.
  The buffer secondary is tuned for the code-7 load, and the driver load's 160 ohm sets the window.
- The buffer lost gain at fast_hot (436 mV at code 7) because a fixed base drop put the emitter at
  0.40 V and the HBT near saturation. The base drop now grows with VCC - Vbe.
- With Nx = 4 the driver emitter sat at 0.09 V at slow_cold (Vbe about 0.96 V). Nx = 6 gives 0.100 V.
- The buffer HBT's Vce stayed at 0.22 to 0.36 V at every corner, below the 0.55 V the review asks at
  slow_cold, and in the whole chain at tt it fell to 0.16 to 0.22 V, saturated, with only 279 mV at
  code 7. An nmos cascode in series under VCC can't lift the collector above vcas less a Vgs. The
  cascode is now AC-coupled: each collector takes its bias from VCC through a 120 pH choke and passes
  its signal through 216 fF to the cascode source, and the cascode runs on its own current from an
  nbuf slave behind 120 pH chokes. The chain bench then shows the buffer HBT at 0.58 V or more at
  every corner and band edge once settled (0.73 V at slow_cold) and 515 to 603 mV at code 7.
- The KLU solver saved about 20% of a short chain run but failed the operating point at fast_hot on
  the upper band edge (singular matrix at the bias enable node). The default solver is kept.
- A start-up overshoot 3 to 4.5 ns after enable drives the quad to 760 to 870 mV and sets the peak
  Vce of the driver (up to 1.384 V at tt). It is not fixed, and 0.2 V of margin to 1.6 V remains.
- From enable on, the buffer and driver HBTs dip to 0.26 to 0.27 V at slow_cold about 1.2 ns after
  enable, because nbuf and ndrv rising push the floating emitter node up through the tail's
  gate-drain capacitance while the HBTs are still off. Not fixed yet.
- Loaded with the real buffer instead of the 15 fF and 5 kohm stand-in, the core's H3/H1 fell to
  10.8 to 23.6% (tune, tt, schematic), and to 11.2% at bank 6, vtune 0 (buffer_tran dev deck, tt).
  The 20 GHz trap across the bases (255 pH with 246 fF) was inductive at 60 GHz and left the base node
  near series resonance with the 15 fF coupling capacitor. An AC run of the biased buffer with the
  driver at code 7 (buffer_zin dev deck, tt) gave 40 - j22 ohm a side at 60.9 GHz, about 52 ohm
  parallel-equivalent, with a divider gain of 1.6.
- The base node's own loss (base resistance, trap, feeds) sets a product of about 150 ohm between
  the divider's gain squared and its parallel loading, so any divider trades H3/H1 against drive.
  We keep the node capacitive instead: a 1 nH trap with 64 fF (still resonant at 20 GHz) and 19 fF
  coupling give about 1 kohm a side and a divider gain of 0.39 at 60.9 GHz. The lost drive comes back
  from the buffer's load resistor (540 ohm to 2.1 kohm) and twice the cascode current (2.8 mA).
- With the trap and coupling alone, bank 6 at vtune 0 reached 25.4% (tune, tt), and the dev deck
  with a lossless 15 fF stand-in reached only 28.4% there, because the tank's upper resonance sits
  above three times the fundamental at vtune 0. 10 to 12 fF more on each collector lifts the high
  codes at vtune 0 and costs the low codes at vtune = VCC.
- Failed on the way (buffer_tran dev deck):
  - a smaller coupling capacitor with the old trap, 24.6% at bank 6 (tt), with too little
    capacitance left on the tank
  - base feeds of 4.4 kohm, 0.3 points gained and no drive
  - three times the cascode current with wider cascodes, 1.3 points of H3/H1 lost (slow_cold, bank 7)
- More cascode current always cost H3/H1, about 1 point for doubling it, while the larger load
  resistor cost none.
- With the new trap, 10 fF of trim and the old cascode current, H3/H1 was 23.7 to 29.9%, worst at
  bank 15, vtune 0 (tune, tt), with 356 mV at code 7 (chain, slow_cold). That is too little for the
  calibration, so we doubled the cascode current and took 12 fF of trim.
- Results, all on the schematic:

| Figure | Value | Run |
|---|---|---|
| H3/H1, worst (bank 15, vtune 0) | 23.5% | tune, tt |
| H3/H1, bank 0 at vtune = VCC | 24.9% | tune, tt |
| H3/H1, worst (bank 15, vtune 0) | 25.5% | tune, slow_cold |
| H3/H1, worst (bank 0, vtune = VCC) | 23.8% | tune, fast_hot |
| Tuning range, code overlap | 54.97 to 66.69 GHz, 781 MHz | tune, tt |
| Tuning range, code overlap | 52.73 to 64.02 GHz, 472 MHz | tune, slow_cold |
| Tuning range, code overlap | 57.58 to 69.36 GHz, 964 MHz | tune, fast_hot |
| Amplitude at code 7 | 464.7 mV at 57.83 GHz | chain, slow_cold |
| Amplitude at code 7 | 431.1 mV at 62.01 GHz | chain_high, slow_cold |
| Fundamental rejection | 66.8 / 57.5 dB | chain / chain_high, slow_cold |
| Least HBT Vce | 0.619 / 0.571 V | chain / chain_high, slow_cold |
| Quad, quiet | 3.0e-7 mV | quiet, tt |

- The oscillator runs about 0.5 GHz lower at the band-edge settings (57.83 and 62.01 GHz at
  slow_cold), so the band-edge table must be regenerated before the chain and system figures count.
- H3/H1 still misses 25% at tt (high bank codes, vtune 0) and at fast_hot (bank 0, vtune = VCC),
  and the 27% aim at every corner. A lossless
  load does not reach 27% there either (28.4% at bank 6), so the tank's upper resonance must track
  the bank better before the buffer can be made lighter.
- Every H3/H1 figure of this section came from the tune bench's old start, which had not settled
  (Settled third harmonic, below). Settled, the same buffer gives 28.57% or more at the three
  corners (tune, CI run at e06cfae).

### Reach over the crossings

The small-signal runs at the crossings (Crossed corners, below) put the loss at ss_bcs_hot in the
HBTs' 60 GHz transconductance in both stages. The gain_steps bench then showed the codes compressed
everywhere: 4.5 to 8 dB from code 0 to code 7, with 81 and 140 mV at ss_bcs_hot. At 14 mA a driver
HBT carries about 56 fF of base-emitter capacitance, which grows with the tail current and loads the
buffer's output, so a larger code bought little amplitude, and how little followed the HBTs' transit
time. With a small tail the driver switches fully with fast HBTs, where the tail then sets the
amplitude whatever the drive, and stays linear with slow ones, so the spread over the corners
shrinks. The rule the calibration needs is code 0 under the threshold's lowest value (477 mV) and
code 7 over its highest (530 mV) or at least 370 mV, at every corner and crossing and at both band
edges (design review R23).

Most attempts ran in a scratch loop that reran the gain_steps chain decks on the oscillator
waveforms of earlier gain_steps runs with swapped netlists, which agreed with the bench within about
2%. Figures are code 7 at ss_bcs_hot and code 0 at ff_wcs_cold, lower band edge, on the core before
the tank's retune (Third harmonic at 105 C).

| Change | Code 7, ss_bcs_hot (mV) | Code 0, ff_wcs_cold (mV) | Verdict |
|---|---|---|---|
| none | 140 | 383 | |
| driver tail halved, load shunt 370 ohm | 170 | 318 | the direction |
| load shunt 370 ohm, full tail | 202 | 580 | code 0 too high |
| tail halved, load shunt removed | 264 | 496 | code 0 too high |
| tail at a third, shunt 810 ohm | 193 | 288 | base for the rest |
| buffer cascode current doubled | 238 | 319 | kept, then tripled |
| buffer tail doubled | 223 | 311 | dropped, its pair loads the tank |
| tail at a quarter, no shunt, cascode tripled | 321 | 318 | dropped: the load became one narrow peak at 57 GHz, 216 mV at the upper edge |
| tail at a quarter, shunt 1.07 kohm, 17 fF across the collectors | 278 (least over all) | 374 (largest over all) | kept |
| driver Nx 3, 4, 8, 10, 12 | 116, 163, 316, 240, 180 | | Nx 8 worse at the upper edge, Nx 6 kept |
| triode nmos across the quad, 2, 4, 8 um | | | ratio of least code 7 to largest code 0: 0.88, 0.87, 0.84; 2 um kept |
| tail 1.2, 1.4, 1.6 times that | 265, 278, 288 (least) | 304, 334, 366 (largest) | 1.4 taken |
| buffer secondary 70 to 90 pH | 360 to 378 | | dropped: the upper edge fell to 262 to 275 mV |

- The driver's tail is now 4.7 mA at code 7 instead of 14 mA. I0 is 1.48 mA, and the units are
  weighted 1 : 2.375 : 5.375 against I0 = 4 units rather than binary, which widens the span to about
  10 dB with no step over 2.1 dB where the pair is linear. The code stays three bits and every code
  stays above the one below. The plan's "Gain step and calibration" has binary units with
  I0 = 3.5 Iu. We depart from it because binary units at the smaller tail gave a ratio of 0.74 of
  the least code 7 to the largest code 0, and the weights 0.77.
- The driver's load capacitor is 17 fF instead of 24 fF and its shunt 1.07 kohm instead of 160 ohm.
- A 2 um triode nmos across the quad gates, gate at vcc, conducts most at ff, -40 C and 1.3 V and
  least at ss, 105 C and 1.1 V, which narrows the spread by about 1 dB.
- The buffer's cascode runs on 8.4 mA instead of 2.8 mA, which adds about 2 dB where the driver is
  still linear. Its input network and pair are unchanged.
- On the core before the tank's retune this cut gave 307.7 mV at code 7 at ss_bcs_hot (lower edge,
  gain_steps) and 267.2 mV at the upper edge (chain_high), still under 370 mV. Its chain gain there
  was 2.92 against 3.59 at ff_hot_low, 1.8 dB apart where the small-signal runs had shown 6.8 dB,
  so the chain was no longer the main cause. The collectors carried 95.2 mV at 60 GHz there, against
  159.4 mV at ff_hot_low and 191.4 mV at ss_bcs_cold.
- A deck rerun by hand outside `signoff sim` needs the run folder's `.spiceinit`, or it loads no
  PSP models ("Unknown model type psp103va") and writes no data.

## Bias network, detector and comparator

- The mirror loop overshot at enable because the sense drain was pumped up while the emitter node
  discharged. A scaled copy of the slave's drain capacitance on the sense node fixed it.
- A linear loop cannot charge 3 pF of tail gate within 0.3 ns from a master of about 0.2 mA. A timed
  start-up copy of each loop, five to six times larger, runs for about 1 ns after en. The tails still
  take 0.6 to 2.6 ns to reach 90% of their current, so the start-up case of the review is still open.
- The enable switches kicked the iref gate line through their channel charge and moved every mirror
  for several ns. Mirrors at L = 0.3 um, switches on both sides and MOS dummies fixed it.
- The operating point failed at slow_cold with the HBTs at zero current. `rshunt = 1e10` in the
  simulator options fixes it for every deck.
- The sense npn saturated at slow_cold under a narrow pmos diode. A 40 um pmos mirror in weak
  inversion keeps it out of saturation at 1.1 V and -40 C.
- The line currents erred by 15% at the corners, from the mirror ratio drifting with drain voltage and
  a reference mirror starved behind its enable switch. A 10% offset current and a wider switch cut the
  error to 11%.
- vref went through three failed forms: a two-Vbe stack did not fit under 1.1 V, a three-stage Vbe
  and resistor loop oscillated, and a self-biased cell latched into saturation. A diode under vdb with a
  divider across it, plus a delta-Vbe current through a resistor, works.
- The rppd head resistance added about 17% to short resistors, so vbb sat 78 mV low. The resistors
  were shortened.
- The comparator regenerated slowly at slow_cold. A larger latch and tail decide in 0.91 ns there.
- The start-up copies of the mirror loops do not let go. Once settled, their sense HBTs still carry
  185 to 556 uA each (chain bench, tt, lower band edge), about 1.7 mA in all, because the sense nmos
  shares the line's gate and only the loop's pull-up is switched off. Not fixed yet.
- The comparator's input offset had a sigma of 5.6 mV (eight samples at tt, comp_offset), about
  18 mV at the quad. Tripling the input pair's area helped only 1.5 times, which pointed at the latch,
  and a single preamplifier stage reached 1.9 mV. Two resistor-loaded pmos preamplifier stages in weak
  inversion, about 3.5 each, bring it to 0.89 mV (2.9 mV at the quad). Decisions are no slower (600,
  877 and 481 ps at tt, slow_cold and fast_hot) and the comparator draws 264 to 439 uA.
- The kit gives every npn13G2 instance the same 10% area mismatch whatever its Nx, so the detector's
  offset against its replica was set by single HBTs (4.45 mV sigma, 14 mV at the quad). Each follower
  is now four separate Nx = 1 instances. The extra base capacitance cut the conversion and moved the
  threshold to 581 mV at tt, so the coupling capacitors went from 40 to 61 fF: 6.7 mV sigma at the
  quad, thresholds 511, 495 and 512 mV at tt, slow_cold and fast_hot (det_offset, det_threshold).
- The offsets still add up to about 7.3 mV sigma at the quad (22 mV at three sigma) against the
  budget of 20 mV. The vref branch is now the largest part (1.34 mV sigma at vref, 4.4 mV at the
  quad), for the same reason as the detector. Separate HBT instances there are the likely fix.
- The replica loops and their start-up copies held 129 MOS devices and set the run time of every
  whole-circuit bench. The network now has 26 MOS devices and no loop per line. Each line is a
  diode-connected tail copy under an nmos cascode, fed by a pmos copy of the reference, and every
  line is static. One replica sets all the cascode gates: an npn13G2 under vbb at the oscillator
  pair's current density, with a cascode on its emitter, puts the copies' drains near vbb - Vbe,
  where the pairs' emitter nodes sit. ndrv's master carries 1.1 mA.
- A tail copy drawn in 5 um fingers carried 26% less current per square than the tails' 10 um
  fingers at tt and 42% less at slow_cold (one-device runs at Vgs = 0.45 V, Vds = 0.25 V). The
  masters are now whole 10 um fingers, as the tails they copy.
- A plain long-channel copy of iref (L = 2 um) ran 6% high at tt and 13% at fast_hot, because its
  drain sat at the pmos reference, up to 0.35 V above the diode's. The copy is now cascoded from a
  two-diode stack on the iref pin.
- At fast_hot the pairs' emitter nodes (0.40 V) sit above the tail gate voltage (0.33 V), so no
  diode-connected master can reach the tails' drain voltage. The master cascodes run in triode
  there and the masters see 0.31 V, which leaves the lines about 8% high (at fast_hot the
  L = 0.13 um tail gains 11% from 0.32 to 0.40 V of drain). A master whose gate sits below its
  drain needs a level shift of about 0.25 V with no DC gate current. An nmos follower can't give
  it at slow_cold (its Vgs is 0.6 V under 1.1 V), and a resistor gives it only with a slow line.
  We run the master cascodes at twice the replica's density instead, so the masters' drains sit
  20 to 35 mV under the emitter nodes at tt and slow_cold, which narrows the spread.
- Lines against contract (bias_lines, schematic), in percent:

  | Line | tt | slow_cold | fast_hot |
  |---|---|---|---|
  | ntail | -1.5 | -8.3 | +8.4 |
  | nbuf | -1.0 | -7.8 | +9.0 |
  | ndrv | -1.3 | -8.0 | +8.7 |
  | ndet | +3.5 | -8.9 | +30.7 |

  ndet runs high at fast_hot because the detector's emitters sit under vdb, 50 to 100 mV above the
  other emitter nodes, and the master can't follow them. The detector's threshold stays at 510,
  507 and 507 mV at tt, slow_cold and fast_hot (det_offset, schematic).
- vbb falls from vcc by 100 ohm times the current of an npn13G2 diode with 190 ohm under it, less
  450 uA pushed into its emitter from a pmos copy, so the drop grows as Vbe falls: 52, 100 and
  154 mV at slow_cold, tt and fast_hot (bias_lines). A diode and resistor alone gave 55, 88 and
  125 mV, because vbb - Vbe moves about as much from slow_cold to tt as from tt to fast_hot.
- Every line master was opened at its gate under its contract load (stability bench): the least
  phase margin is 84.0, 83.8 and 89.5 degrees at tt, slow_cold and fast_hot, set by the ndrv
  master. Nothing in the network is self-biased.
- The vref branch's 8:1 pair was one Nx = 1 diode against one Nx = 8 instance, each with one area
  draw. It is now 2 against 16 separate Nx = 1 instances, and the diode under vdb is two: 0.80 mV
  sigma at vref (det_offset, eight samples at tt), against 1.34 mV.
- With the vref branch fixed, the detector and vref together still gave 8.8 mV sigma at the quad
  (det_offset, eight samples at tt), and 8.0 mV with the detector's HBT mismatch switched off, so
  the HBTs were not the cause. The kit draws a 2 nm length mismatch per MOS instance whatever its
  area, which is 1.5% of L at 0.13 um, and the detector's two tails were single instances at that
  length. With both tails and the ndet master at L = 0.5 um the detector and vref give 3.8 mV sigma
  at the quad. With the comparator's 0.89 mV (2.9 mV at the quad, comp_offset, eight samples at
  tt) the untrimmed offsets add up to 4.8 mV sigma, 14.3 mV at three sigma, against 20 mV.
- A driver unit's gate charge pulls ndrv down by 127, 119 and 88 mV at tt, slow_cold and fast_hot
  when the 4Iu trial switches on, and 5.5 ns after each trial ndrv is within 0.08, 0.43 and
  0.04 mV of its value before the first (ndrv_step, schematic).
- The bias network's own HBTs no longer set the least Vce. The chain bench gives a least Vce of
  0.496, 0.596 and 0.399 V at tt, slow_cold and fast_hot, each on the oscillator pair in its
  start-up transient (0.559, 0.631 and 0.485 V once settled), 37.0, 29.7 and 46.5 mW, and ngspice
  took 330, 409 and 460 CPU seconds on a shared machine (chain, schematic, lower band edge). The oscillator core in these
  runs has no steering yet, so its pair starts when iref does, not at en.
### Divider of like parts

Over the crossings the threshold estimates ran from 469 to 554 mV, because the input divider was
the coupling cmim into the followers' HBT bases, about 21.5 fF of the node (design review R21). Each
follower side is now two Nx = 1 instances behind a 103 fF coupling cmim with a 7.5 fF cmim shunt, so
the bases are about 8% of the node, and the divider gives about 0.84. Each quad gate sees 16.53 fF
and 0.448 mS at 60 GHz at tt, against 16.75 fF and 0.628 mS before (threshold bench). The threshold
bench (benches/threshold.py) drives the bias network's vref, the detector and the comparator from a
pure 60 GHz swing at the quad, ramped from 450 to 560 mV over 10 ns.

- Keeping four instances a side would have put the bases at a fifth of the node only with a divider
  near 0.2 at today's load, which multiplies every offset at the quad by about 3.6 (sizing
  arithmetic, not run).
- The cmim-to-HBT ratio was only part of the spread. With the new divider at 0.5 mA tails, the voff
  that puts the threshold at 505 mV still ran from 125.4 to 154.6 mV over the eight corners (fixed
  505 mV swing, ideal vref, schematic). Changing one corner setting at a time at tt, the HBT corner
  moved it 11.5 mV and the capacitor corner 1.6 mV, so most of it is the followers' Vbe at the
  60 GHz peak. Tails of 0.13 mA bring the HBT part to 8.1 mV. Three instances a side with 312 fF and
  no shunt gave 7.0 mV, but that is no divider of like parts.
- ra, rb and r4 of the vref branch are a least-squares fit to the voff wanted at the eight corners
  (DC runs of the bias network), which leaves up to 5 mV of voff error.
- The first slope read 0.241 instead of about 0.37 mV a mV, because the comparator's clock kicks
  fell inside a 133 ps window on only 1.5 mV of amplitude step. The bench now averages detp - detn
  over one period and fits a line over 0.5 ns either side.
- The amplitude read 0.18% low when resampled from the 0.4 ps steps. It is now a least-squares fit
  on the samples themselves. The model bench's detector_threshold still resamples and still takes
  the first crossing unsmoothed.
- At 0.13 mA the hold capacitor's charging current matters, so the ramp rate biases the reading. At
  the model bench's 22.5 mV/ns tt read 2.4 mV higher than at 11 mV/ns, which the threshold bench
  uses. The model's threshold parameter therefore reads about 4 mV high.
- On a ramp the comparator flips one to two clocks after the crossing: with ideal buffers in front
  of it at tt, its preamplifier sat at -42 mV while detp - detn was +3.7 mV. Its offset alone is
  0.26 mV, so the preamplifier lags by about a clock, and the bench asks the flip to fall within two
  clocks of the crossing.
- The detector's mismatch grew with half the instances. The threshold bench with eight samples at
  tt gives 498.8 to 512.5 mV, 5.42 mV sigma for the detector and vref against 3.8 mV before
  (det_offset, eight samples). With the comparator's 0.89 mV the untrimmed offsets add up to about
  5.9 mV sigma, 17.8 mV at three sigma, against 20 mV.

## Oscillator

- H3/H1 fell to 22.5% at fast_hot with a 130 pH tail inductor (tune bench), while tt gave 32%.
  cje falls by 17% at fast_hot, so the tail filter's resonance moved up. Changing the fixed primary
  capacitor did not help (14.5 to 22.9%). 150 pH gives 27.7% at worst (fast_hot, code 2, vtune 0).
- The oscillator's tail line ran 19 to 30% above its contract current (5.87, 5.64 and 6.16 mA at tt,
  slow_cold and fast_hot, bank 0), and the pair's least Vce was 0.30 V at fast_hot. A wider sense
  transistor in the bias loop gives 4.64, 4.44 and 4.86 mA.
- The tails still take 2.0 to 3.4 ns to reach 90% (startup bench), so start-up grows from what is
  left of the kick, not the kick itself. An nmos follower from a replica stack charged the line in
  0.3 ns but then the main loop overshot to 13 to 17 mA, and two gate drops do not fit under 1.1 V at
  -40 C. A 1 ns pulse into a tail-replica diode worked at tt (0.54 ns) but gave 57% of the final
  current at slow_cold and 165% at fast_hot, because the diode runs with its drain at its gate
  voltage while the tail runs at 0.15 to 0.35 V. Neither was adopted.
- At fast_hot the pair's least Vce is 0.39 V in the last ns and 0.28 V during the start-up
  overshoot. Vbe falls by about 0.2 V at 105 C at the same tail current, so the same swing leaves
  less Vce. A tail current that falls with temperature is the likely fix.
- The planted wrong-dot secondary did not oscillate at all, so the startup bench gave no figure, and
  a crash is not a catch. The planted fault is a slipped decimal point in the fixed secondary
  capacitor instead, which runs near 37 GHz at tt.
- The startup measurement read the kick as an instantaneous value, which can land on a zero
  crossing, and gave a frequency for a dead oscillator from solver noise. It now takes the largest
  swing within a period and refuses a base amplitude under 10 mV.
- The pair now starts from the kick. Its tail runs with a static gate line, and two Nx = 10
  dummy npn13G2 on the emitter node, collectors on VCC, take the current while en is low. Their
  base sits at VCC, one vbb drop above the pair's, and three inverters from en pull it to 0 V. In
  the startup bench (the bias network's en held high) the pair's current reached 90% 0.12, 0.094
  and 0.078 ns after en at slow_cold, tt and fast_hot, at both bank ends. The kick left at that
  moment was 0.22 to 0.50 mV, and the oscillator reached 90% of its amplitude in 1.25 to 1.78 ns
  (6.34 ns before at slow_cold).
- With the kick removed (osc_nokick, slow_cold, bank 0) the oscillator still starts, from the
  solver's residue, in 3.02 ns against 1.35 ns with the kick, so it starts 1.67 ns later. The kick
  left when the pair's current crosses 90% is then 5e-6 mV.
- One Nx = 10 dummy left the pair 1.02 mA in standby at slow_cold, bank 0 (osc_steer, en held
  low, ideal vbb 50 mV below VCC), and a kick decayed with about 0.7 ns, a standby loop gain
  near 0.8. Two leave 0.50 mA (0.93 mA at bank 15) and 0.27 ns. At fast_hot with today's 50 mV
  drop the pair keeps 0.99 and 1.64 mA at bank 0 and 15, and a kick still decays (0.3 to 0.4 ns).
- A single Nx = 20 dummy stopped the tune bench at fast_hot. The HBT model's temperature limit
  received a NaN at the operating point, and the transient ended with a timestep too small at
  62 ps. Two Nx = 10 instances run cleanly, and so do one Nx = 10 and one Nx = 1.
- The dummies add emitter capacitance and lower the tail filter's resonance. With the 150 pH
  inductor kept, H3/H1 rose to 32.49% at worst at fast_hot (tune, code 15, vtune 0), against
  27.7% before, and is 34.39% at tt and 33.86% at slow_cold, so the inductor was not changed.
  The tuning rows hold: 55.28, 53.12 and 57.83 GHz at the bottom, 67.52, 64.85 and 70.45 GHz at
  the top, and 849, 503 and 1178 MHz of code overlap at tt, slow_cold and fast_hot (tune).
- The startup record was cut from 15 to 4 ns, since t90 is at most 1.78 ns. A run took 94 to
  110 s of analysis time at slow_cold with the full bias network, the driver and the mixer quad.
- The pair's least Vce at fast_hot is 0.309 V at bank 0 and 0.331 V at bank 15 (startup,
  fast_hot, vbb from the bias network at about 50 mV below VCC). The least comes 1.5 to 3 ns
  after en, where the amplitude overshoots by about 12% before it settles, and the last ns gives
  0.36 and 0.38 V. With an ideal vbb for the
  oscillator alone (osc_steer, fast_hot, 1 mV kick at en, least from en over 4 ns) a drop of
  140 mV gives 0.453 and 0.479 V at bank 0 and 15, and 170 mV gives 0.497 and 0.530 V. The least
  Vce moves by about 1.6 times the drop, so the pair needs at least 110 mV at fast_hot, and the
  planned 140 to 170 mV is enough without fewer tail squares at the top codes. tt (0.451 V) and
  slow_cold (0.575 V) already pass with about 50 mV.
- The phase-noise deck now starts from the same 1 mV kick, with en high from the operating point,
  and its buffer drives the driver at code 7 into the mixer quad. It gave -88.71 dBc/Hz at tt and
  -87.96 dBc/Hz at slow_cold (phase_noise, with the driver added to the bench's cells in a scratch
  configuration), so the stretch row still misses by 0.04 dB at slow_cold.
- With the real bias network and the real buffer, driver and quad on its collectors (tune bench,
  tt), the collectors' H3/H1 fell from 34.8% to 18.0% at bank 2, vtune 0. The same deck with the old
  stand-in load (15 fF and 5 kohm a side) and the real bias network gives 34.8%, so the buffer's input
  causes it: its 20 GHz trap loads the collectors at 60 GHz with 250 to 370 ohm a side. third_harmonic
  (at least 25%) fails on the real load. Not fixed yet.
- The tune bench on real blocks took 1381 CPU s for the 16 codes at tt, against a budget of 8 CPU
  minutes, with the record already cut from 2.5 to 1.2 ns (the frequency's halves agree within 0.1%
  by then). The bias network takes 70% of it: one 1 ns transient of code 0 took 35.5 s, and 10.2 s
  with ideal sources at the network's operating point in its place. With `--edges` the run passed
  signoff's 30-minute limit. Open until the slimmed bias network lands.
- In a tune deck the second transient of a session stopped at its first timepoint (code 3 at
  vtune = VCC, tt), after the first transient had left its state behind. Each transient now starts
  from a `reset`.
- The band-edge search interpolated vtune between six sweep points and took the result, so the tt
  "58.32 GHz" setting gave 58.352 GHz, inside the band. The search now simulates its setting, moves
  the aim 0.02% outside the edge and refines until the setting lands on or outside the edge.

- The band-edge search stopped at fast_hot with "frequency does not rise with vtune" (make band-edges,
  after the buffer change). At bank 15 the output rose from 57.55 GHz at vtune 0 to 59.13 GHz at
  1.04 V and fell back to 58.97 GHz at 1.3 V, because the varactor's capacitance turns back at the top
  of the range there. The search now takes its aim on the part of the sweep that rises from vtune 0,
  and found bank 15 at 0.350 V (58.308 GHz). The tuning rows read each code at vtune 0 and VCC, so
  they give the top of such a code about 0.15 GHz low, which is the safe side for code_overlap.

## Settled third harmonic

The tune bench read H3/H1 over 0.6 to 1.2 ns of a run that started from an `.ic` on the collectors
and bases. That state was far from the settled one, and two slow states hid it:

- The `.ic` forced the pair apart in the operating point, so one HBT started 4.9 K warmer than the
  other. The npn13G2 Nx = 10 has a thermal time constant of about 5.5 ns (rth 1.43 K/mW, cth 3.8 pF).
- Once the core oscillates, the emitter's mean rises by about 35 mV and the 2 pF tail drain follows.
  The tail's gate-drain capacitance kicks ntail by about 8 mV, and the line then takes about 10 ns
  to recover, with the tail current and the amplitude following it.

Run for 25 ns at tt, bank 15, vtune 0 (tune deck, schematic), the landed core settles at 35.35%,
where the bench had read 23.5%. Every third_harmonic miss recorded above, and the buffer-input work
it drove, came from this unsettled reading. The frequency was not affected beyond 0.1%.

The bench now starts each run at the setting's settled state, with the kick of the other benches
scaled up (5 mA for 10 ps into each collector):

- each heated HBT (the pair, the buffer and the driver) at its thermal resistance, from the
  operating point, times its mean dissipation over whole periods of the measured window
- the tail drain at its mean over the same window

A run whose start misses its own settled state by more than 0.25 K or 3 mV is run again from the
settled state, at most three times, and each code starts from the trend of the two codes before.
H3/H1 must also agree within 0.5 points between the halves of the window. At tt, bank 15, vtune 0
this reads 35.5% against the 35.35% of the 25 ns run, and the same point of the core with a
varactor bank below reads 39.7% against 39.19%.

We also tried a primary bank of pmos varactors (gate on the collector, well on the inverted bit, with
a vtune varactor on each collector), because a cmim unit with its nmos switch keeps 65% of its
capacitance when off (AC run at 60 GHz, tt) and the upper resonance followed the bank poorly. Settled,
it gave 39.19% at tt, bank 15, vtune 0 (25 ns run), against 35.35% for the landed bank. It is not
taken, because the landed core meets the row once settled, the plan aims H3/H1 at 30 to 40%, and it
adds six MOS devices to every run.

### Third harmonic at 105 C

On the mirrored core third_harmonic read 19.34% at ss_bcs_hot (edges bench, extracted core), worst at
bank 0 with vtune at VCC (22.1 and 19.3% at vtune 0 and VCC), 25 to 26% at banks 4 to 9 and 22.6 and
23.7% at bank 15, against 28.38% at ss_bcs_cold. We changed one thing at a time in a scratch copy
of the hot deck at bank 0, vtune VCC (settled start, 1.6 ns, 19.11% there):

| Change in the ss_bcs_hot deck | H3/H1 (%) |
|---|---|
| none | 19.11 |
| the same setting at ss_bcs_cold | 27.92 |
| the pair's transit time at its -40 C value | 19.29 |
| the buffer's transit time at -40 C | 19.28 |
| the buffer's HBTs wholly at -40 C | 19.48 |
| bank switches and varactors at -40 C | 18.92 |
| tail inductor 120 or 190 pH | 19.68 or 18.21 |
| the pair alone at -40 C, its saturation current raised to hold the tail at 5.51 against 5.19 mA | 38.37 |

- The pair's own switching sets it. Its differential base swing is 288 mV at bank 0 and 173 mV at
  bank 15, which is 8.8 and 5.3 kT/q at 105 C, against about 14.6 kT/q for the same swing at
  -40 C, so the current's 60 GHz content falls.
- Neither the HBTs' transit time nor the tank's 60 GHz impedance is the cause. In oscillation the tank
  presents 132 ohm at 60 GHz to the pair at 105 C against 134 ohm at -40 C.
- The upper resonance's position acts in opposite directions at the two band ends. At bank 0, vtune
  VCC, an lp of 205 pH instead of 226 pH raised H3/H1 from 19.1 to 24.3%, and 250 pH lowered it to
  14.8%. At bank 15, vtune 0, 205 pH gave 17.9% (from 22.3%) and 250 pH gave 24.8%.
- At bank 15 a tail current 23% higher took H3/H1 from 22.25 to 26.25%. At bank 0 the same change gave
  only 19.54%, because the pair's Vce fell to 0.205 V.

So the mend raises the drive where the swing is small and lifts the upper resonance where it was low.
The tail segments switched with the bank now add 0.5 mA a code step (12.5 um fingers) instead of
0.2 mA, the primary is 193 pH instead of 226 pH, and the secondary 26.7 pH instead of 25.99 pH to take
the band back down. fp and fs are 50.56 and 21.02 GHz, and make tank reads the built primary at 50.645
GHz, 0.17% off. The taller tail rows made the core 120 by 314.46 um.

- At 0.4 mA a step with 203 pH and 26.5 pH, ss_bcs_hot gave 25.41%, too thin a margin, and the pair's
  least Vce at fast_hot was 0.494 V (chain bench).
- At 0.6 mA a step (15 um fingers) with 193 and 26.7 pH, ss_bcs_hot gave 26.69%, but the pair's least
  Vce at fast_hot, bank 15, fell to 0.361 V, under the 0.4 V of hbt_vce_least.
- A primary bank of twice the area and twice the switch width narrowed the bank spread of f2/(3 f1)
  in small signal from 11.8 to 8.3%. Twice the area alone gave 7.1%, but the upper peak at bank 15
  fell from 67 to 51 ohm. k = 0.65 gave 19.2 and 17.3% at banks 0 and 15. Neither was taken.

With 0.5 mA a step, on the extracted core, with the buffer and driver as they were before the chain's
mend (edges and tune benches, eight corners, at b5484ba):

| Corner | tuning_low (GHz) | tuning_high (GHz) | code_overlap (MHz) | third_harmonic (%) |
|---|---|---|---|---|
| tt | 54.72 | 66.15 | 741.2 | 33.64 |
| slow_cold | 52.58 | 63.66 | 457.9 | 31.04 |
| fast_hot | 57.23 | 68.60 | 761.8 | 35.64 |
| ff_hot_low | 57.48 | 68.80 | 700.8 | 34.79 |
| ss_bcs_cold | 57.32 | 68.73 | 743.4 | 37.70 |
| ss_bcs_hot | 57.14 | 68.27 | 713.5 | 26.61 |
| ff_wcs_cold | 52.55 | 64.11 | 758.3 | 34.61 |
| ff_wcs_hot | 52.53 | 63.65 | 514.6 | 29.21 |

With the kick removed from a scratch copy of the startup deck (tt, retuned core), startup_kick reads
0 mV at both bank ends and fails, t90 grows from 1.73 and 1.72 ns to 2.32 and 2.31 ns, and the en
edge's part is 4.9 and 10.3 uV, so the kick still starts the oscillator.

At ss_bcs_hot bank 0 is still the worst code (26.6 and 26.9%), and bank 15 gives 28.0 and 30.3%. The
upper resonance still does not track three times the lower one over the bank: in small signal f2/(3 f1)
runs from 1.034 (bank 0, VCC) to 1.167 (bank 15, vtune 0) at ss_bcs_hot, and from 1.056 to 1.182 at
ss_bcs_cold. The mend works through the drive and a higher upper resonance overall.

## Phase-noise estimate

- The noise densities were never read: `echo $&vector[0]` prints nothing for a one-point vector.
  The bench takes the mean of the vector instead.
- The first ISF run had not settled by 8 ns, because the kick dies before the tails have current
  (the start-up case above). The bench now starts from the operating point with en high and a 6 mV
  kick, and spaces the 16 charge pulses 6 periods apart.
- The injected charge was 10% low, because the pulse was sized for its full width rather than its
  trapezoid area.

## Whole circuit

- The first whole-circuit run at tt did not finish in 30 minutes of CPU. The XSPICE bridges and the
  d_cosim instance cut the simulator's trtol to 1 for the whole circuit, so the oscillating circuit
  stepped well below the 0.4 ps limit. `set xtrtol=7` in the system deck restores the analog default
  and the run took 843 s (32 ns, 82428 points at 0.4 ps, tt).
- In that run each gain bit reached the driver 1 ns after its clock edge, because d_cosim delays its
  outputs by 1 ns unless told, and the calibration ended at 30.04 ns, too late for the amplitude
  window. The model now sets a 50 ps delay.
- The same run settled at gain code 7 with 287 mV of 60 GHz at the quad (bank 8, vtune 0.6 V,
  60.54 GHz). The amplitude grew from 220 mV at code 0 to 289 mV at code 4 and hardly moved at
  codes 6 and 7, so the chain limits before the driver's tail does.
- The chain bench kicked the collectors with 2 uA for 10 ps, an eighth of the startup and system
  benches' kick, so its start-up was not the one the other benches see. All three now use 16 uA.
- hbt_vce_least read -0.047 V at tt because it took the least Vce from enable on of every HBT,
  including the vref diode before it carried current, which is in no model range. The chain bench
  now saves each HBT's collector current and counts a device only while it carries more than 1% of
  its own settled current (at least 0.1 uA). At tt on the lower band edge the figure is then 0.228 V,
  set by the detector line's start-up sense HBT 0.97 ns after enable while it carries 2.3 mA. Once
  settled, the least is 0.367 V at the sense HBTs of the bias lines, and the oscillator pair's least
  while conducting is 0.469 V. Not fixed yet.

- With the slim bias network and the steered core, the system bench at tt ended at gain code 7 with
  459 mV at the quad (58.58 GHz, ndrv within 0.17 mV at each decision, 687 CPU s for 28 ns). Before
  it the calibration ended at code 5 with 498 mV. The old lines ran about 10% above their contract
  at tt and the new ones sit on it, so the buffer and driver lost gain, and code 7 gave only 383 mV
  at slow_cold on the upper band edge (chain_high, schematic). The buffer's doubled cascode current
  (Extraction buffer and driver, above) brought code 7 back to 431 mV there.
- The oscillator now reaches 90% of its amplitude within 1.3 to 1.8 ns, so the calibration waits two
  clocks instead of four before its first trial. Each bit keeps its three clocks. The calibration
  is done 25 ns after the first clock, and the system record is 28 ns instead of 32.

## Crossed corners

- At ss_bcs_hot (ss transistors at 1.1 V and 105 C, best-case passives, slow HBTs) code 7 gives only
  180 mV at the quad, so the calibration keeps every bit and ends at 182 mV (system, schematic,
  Crossed corners notes). The collectors' 60 GHz component falls to 124 mV against 218 mV at
  ss_bcs_cold, and the buffer and driver's gain to 1.45 against 2.47. On the mirrored drawn core
  code 7 gives 135.7 mV there.

### Small-signal runs at the crossings

We first suspected 60 GHz loads detuned by slow HBTs at 105 C against best-case cmim. The AC deck
benches/dev/chain_ac.sp (bench chain_ac of the crossings configuration) holds the whole IP at its
operating point with en high and code 7, with the quad and the divider input as loads, and injects
a differential current at the oscillator's collectors, then at the buffer's collectors, then at the
driver's. So each stage sees its real source and load. The runs were made on the extracted core,
each corner at its lower band-edge setting, before any change.

| Corner | Divider (bases over collectors) | Buffer (driver bases over collectors) | Driver (quad over its bases) | Chain | Buffer load peak (GHz) | Driver load peaks (GHz) |
|---|---|---|---|---|---|---|
| ss_bcs_hot | 0.397 | 0.403 | 3.73 | 1.50 | 68.8 | 55.3, 74.1 |
| ff_hot_low | 0.442 | 0.627 | 5.23 | 3.28 | 68.0 | 55.1, 73.2 |
| ss_bcs_cold | 0.399 | 0.685 | 4.49 | 3.07 | 59.2 | 56.5, 76.1 |
| tt | 0.436 | 0.655 | 5.27 | 3.45 | 56.9, 67.2 | 54.3, 72.9 |
| slow_cold | 0.450 | 0.684 | 4.95 | 3.38 | 56.5, 66.1 | 54.0, 72.5 |
| fast_hot | 0.430 | 0.648 | 5.46 | 3.53 | 68.0 | 54.9, 73.3 |
| ff_wcs_cold | 0.467 | 0.939 | 6.93 | 6.50 | 54.8, 65.9 | 52.9, 71.5 |

Gains are at 58.32 GHz. The small-signal chain gain at ss_bcs_hot (1.50) is close to the 1.45 that
the transient runs gave, so the loss is already there in small signal.

- The loads are not the cause. The buffer's load peaks at 68.8 GHz at ss_bcs_hot and 68.0 GHz at
  ff_hot_low, with 73 and 78 ohm, yet the buffer's gain is 0.403 against 0.627.
- Nor is the bias. At ss_bcs_hot against ff_hot_low a buffer HBT carries 1.92 against 2.06 mA
  (DC gm 48.5 against 51.6 mS), a driver HBT 5.94 against 6.45 mA, and the cascode's gm is 15.4
  against 16.7 mS.
- With 0 V probes in a scratch copy of the buffer and driver, the buffer's gain at ss_bcs_hot over
  ff_hot_low splits into the base divider 0.90, the pair's 60 GHz transconductance 0.84 (37 against
  44 mS, collector current over base voltage), the share of the collector current that passes the
  coupling capacitor 0.96, the cascode's current transfer 0.94 and the load's transimpedance 0.95.
  The driver's splits into its pair's 60 GHz transconductance 0.79 (74 against 94 mS) and its load's
  transimpedance 0.90.
- So the chain loses most at the HBTs' 60 GHz transconductance, at slow HBTs and 105 C, in both
  stages. The DC gm falls with temperature as well (76 mS a buffer HBT at ss_bcs_cold). A buffer
  HBT's Cbe is 25.9 fF at ss_bcs_hot, 20.2 fF at ff_hot_low and 27.5 fF at ss_bcs_cold, and that
  base capacitance is the divider's share.
- At ss_bcs_hot the driver's input is about 37 mV (differential peak) at code 7, so the driver runs
  linear there, while at ff_wcs_cold it is close to fully switched.

The tank, from the same runs (|Z| at the collectors with the pair biased), at the banks that the
band edges of the two crossings use and at bank 0:

| Corner | bank 0, vtune 0 | bank 0, vtune 1.1 V | bank 7, vtune 0 | bank 7, 1.1 V | bank 15, 0 | bank 15, 1.1 V |
|---|---|---|---|---|---|---|
| ss_bcs_hot, f2/(3 f1) | 0.994 | 0.975 | 1.034 | 1.016 | 1.076 | 1.058 |
| ss_bcs_cold, f2/(3 f1) | 1.015 | 0.997 | 1.054 | 1.036 | 1.094 | 1.077 |

f1 and f2 are the two small-signal resonances. From -40 to 105 C the upper resonance falls about 2%
against three times the lower one at every code, and over the bank it moves by 8% against 3 f1.
The oscillation runs 2 to 5% above the small-signal f1. At bank 15, where the lower band edge lies,
the upper resonance sits above three times the fundamental at both temperatures, and closer to it
at 105 C, so the fall of the collectors' 60 GHz component there is not the resonance's position.

### Slow and hot with worst-case passives

ss_wcs_hot is slow_cold's transistors and passives at 1.1 V and 105 C. The crossings had paired slow
transistors at 105 C only with best-case passives, where the cmim is smallest, and the 105 C mend was
tuned there. Run at 968b8ae (the circuit of f6d4c6c, extracted core), two rows fail:

- third_harmonic is 19.81% at worst (bank 15, vtune 0) and 19.8 to 24.6% over the bank (edges bench).
- The calibration keeps every bit and ends at 301.0 and 192.7 mV at the lower and upper band edges
  (system, system_high). Code 7 gives 279.9 and 188.3 mV in chain and chain_high.

The tune deck at bank 0, vtune 0, from its settled start (runs at 7699ef0) gives 21.2% at ss_wcs_hot, 26.8% with only the capacitors at bcs, and
still 21.2% with only the resistors at bcs. The worst-case cmim lowers the fundamental from 22.1 to 20.6
GHz and the collectors' differential fundamental from 438 to 359 mV, so at 105 C the pair switches less
(Third harmonic at 105 C, above).

We changed one thing at a time in scratch copies of the tune bench's run at bank 15, vtune 0, with its
settled start (1.6 ns, extracted core). The bench itself reads 19.81% there, with the start carried
from the code before.

| Change at ss_wcs_hot | f (GHz) | Collectors' fundamental (mV) | Collectors' 60 GHz (mV) | H3/H1 (%) | Bases' fundamental (mV) | Pair's least Vce (V) | Tail (mA) |
|---|---|---|---|---|---|---|---|
| none | 17.50 | 445.6 | 85.8 | 19.25 | 205.5 | 0.613 | 11.67 |
| capacitors at bcs | 19.05 | 576.3 | 161.0 | 27.95 | 271.2 | 0.511 | 11.97 |
| HBTs at bcs | 17.63 | 486.1 | 125.5 | 25.82 | 226.7 | 0.569 | 11.99 |
| 27 C | 17.51 | 492.6 | 129.0 | 26.19 | 229.7 | 0.623 | 11.68 |
| VCC 1.3 V | 17.43 | 515.3 | 115.3 | 22.38 | 240.7 | 0.629 | 12.40 |
| MOS at ff | 17.46 | 482.8 | 100.8 | 20.88 | 223.6 | 0.591 | 12.18 |
| 1 mA more tail current | 17.49 | 492.8 | 105.0 | 21.31 | 227.3 | 0.588 | 12.60 |
| 2 mA more | 17.49 | 538.4 | 124.2 | 23.07 | 248.2 | 0.562 | 13.54 |
| 4.1 mA more | 17.48 | 631.1 | 163.6 | 25.92 | 290.8 | 0.508 | 15.51 |

Voltages are differential peaks. The extra tail current is a current sink on the tail's drain.

- Every change that gives 25% or more raises the bases' fundamental, to 227 to 291 mV. The swing alone
  does not set the figure: with the slow HBTs 248 mV gives 23.07%, where fast HBTs give 25.82% at 227 mV.
  At this corner the pair keeps 0.5 V of Vce or more in every run.
- At bank 15 a larger primary helps (the second try below). That fits an upper resonance lying further
  above three times the fundamental with worst-case cmim, because the secondary's capacitance is nearly
  all cmim and the primary's mostly wiring. f2/(3 f1) was not measured at this corner.
- The chain's gain falls hot with slow HBTs as well (Small-signal runs at the crossings, above), but the
  drive comes first. In scratch copies of chain and chain_high at ss_wcs_hot, a sink of 2.3 mA on the
  tail's drain (29% more) takes code 7 from 279.9 to 480.4 mV at the lower band edge, and 1.7 mA (36%
  more) from 188.3 to 340.1 mV at the upper.

We tried two mends in scratch copies at 49cd5ef, emulated a third and built it as a loop in a fourth.
None landed, and both rows stay open.

1. More tail current at every corner. At bank 0, vtune 0, a 1 mA sink on the tail's drain (20% more)
   gives 26.21% at ss_wcs_hot, but takes the pair's least Vce at ff_hot_low from 0.474 to 0.390 V. At
   bank 15, 2.3 mA more takes fast_hot from 0.440 to 0.349 V (tune runs). The 0.6 mA segments tried for
   the 105 C mend failed the same way.
2. A larger primary, to bring the upper resonance down to three times the fundamental at bank 15. At
   ss_wcs_hot 210 and 230 pH give 22.68 and 26.02% at bank 15, vtune 0, while bank 0 with vtune at VCC
   goes from 23.28% to 23.78 and 21.89%. Bank 0 stays under 25% either way (Third harmonic at 105 C,
   above, found the same trade).
3. A floor on the pair's drive, as an amplitude loop would set it, emulated by the extra tail current
   that each corner needs. At the upper band edge code 7 needs the bases' fundamental near 290 mV at
   ss_wcs_hot, where it reads 185 mV. With 2.3 mA more it is 293 mV, code 7 gives 387.2 mV and the
   pair's least Vce is 0.429 V. With 2.8 mA more it is 316 mV and 0.394 V. At the lower edge 1 mA more
   gives 226 mV and 367.9 mV. ff_hot_low and fast_hot already run at 287 and 317 mV at the upper edge
   (least Vce 0.450 and 0.465 V), and at 316 and 347 mV they fall to 0.406 and 0.420 V (chain_high,
   0.8 mA more). At the lower edge ff_hot_low runs at 313 mV, and 1 mA more takes it to 340 mV and
   0.395 V (chain). At bank 15 4.1 mA more gives 25.92% at ss_wcs_hot (291 mV, 0.508 V).

So no fixed current meets both ss_wcs_hot and the fast hot corners, because the fast ones need no
more drive and have no Vce to spare. A loop that holds the bases' fundamental at no less than about
295 mV at 105 C would leave fast_hot alone and add little at ff_hot_low. Its target would have to hold
within about 3% over process and mismatch, and ss_wcs_hot's pair would keep only 29 mV above the
model's 0.4 V.

Its detector was tried alone in a scratch deck: two Nx = 1 followers with their bases on a 20 GHz sine
around vbb and a 1 pF hold, against an Nx = 1 replica on vbb at 1/32 of their 20 uA (ideal sinks). The
output crosses zero at 150 mV single-ended (300 mV differential) at ss_wcs_hot, ss_bcs_hot, ff_hot_low
and fast_hot within 0.7 mV, at about 118 mV at tt and about 91 mV at slow_cold, so its target follows
absolute temperature and not the HBT corner.

4. The floor as a loop, in scratch copies of osc.spice at 9ac957d with ideal sources for the loop's
   bias currents, run as chain decks (11 ns from en, code 7, extracted core, band edges from
   benches/band_edges.toml) at both band edges and at bank 15 with vtune 0. H3/H1 below is taken at
   the collectors over the chain deck's last ns, not by the tune bench.

   - A step of the extra current from 2 to 3 mA moves the bases within about 0.4 ns. Their peak
     rises by 45 mV/mA at the upper band edge and by 14 mV/mA at bank 15 (tune deck held for 7 ns,
     ss_wcs_hot, extracted core).
   - First cuts drove the sink through a second gain stage and a mirror. Fast enough for the 10 ns
     start-up row, they rang at the upper band edge, where the oscillator's gain is three times that
     at bank 15. While the oscillator started they wound up, because the detector reads no amplitude
     then, and the overshoot took the least Vce in the chain to 0.23 to 0.37 V.
   - The last cut integrates on the sink's gate. A pmos pair (30/0.5 um, 60 uA) compares the
     followers' hold node with the replica, and its output drives the gate of an 80/0.13 um nmos on the
     tail's drain directly. A replica clamp keeps that gate near the sink's threshold, so the sink
     carries 0.05 to 0.45 mA when the loop is off. The pair's reference input is held at ground
     while en is low and follows the replica through 2.5 kohm after en, so the target rises after
     the oscillator starts. The replica runs at 0.5 uA against the followers' 20 uA.

   | Corner, setting | Bases (mV) | Code 7 (mV) | H3/H1 (%) | Least Vce (V) | Extra (mA) |
   |---|---|---|---|---|---|
   | ss_wcs_hot, lower edge | 296.9 | 553.1 | 31.49 | 0.448 | 3.46 |
   | ss_wcs_hot, upper edge | 295.5 | 391.9 | 31.46 | 0.426 | 2.39 |
   | ss_wcs_hot, bank 15 | 295.0 | | 26.21 | | 5.06 |
   | ss_bcs_hot, upper edge | 291.0 | | 32.98 | | 1.30 |
   | ff_wcs_hot, upper edge | 299.0 | 562.7 | 35.01 | 0.468 | 1.75 |
   | ff_hot_low, upper edge | 305.4 | 675.4 | 37.72 | 0.422 | 0.53 |
   | ff_hot_low, lower edge | 322.3 | 702.2 | 35.85 | 0.421 | 0.36 |
   | fast_hot, upper edge | 333.5 | 693.0 | 38.70 | 0.440 | 0.45 |
   | tt, lower edge | 287.4 | 748.1 | 36.13 | 0.472 | 0.21 |
   | slow_cold, upper edge | 204.1 | 510.1 | 34.80 | 0.611 | 0.21 |

   Bases is the differential fundamental and Extra the sink's current, both over the last ns. Blank
   cells are runs that the chain deck's settling check refused.

   - At ss_wcs_hot code 7 gives 391.9 mV or more at both band edges and H3/H1 at bank 15 is 26.21%.
     The calibration itself (system decks) and the tune bench's sweep of every code were not run.
     In every hot run that settled the least Vce stays at 0.42 V or more. At tt, slow_cold and one
     band edge each of ss_bcs_cold and ff_wcs_cold the loop stays off. H3/H1 at bank 15 is 29.2% or
     more at the other hot corners and at tt and slow_cold.
   - The amplitude still creeps at 11 ns at ss_wcs_hot's bank 15, at ss_bcs_hot and ff_wcs_hot, and
     at ff_hot_low's upper edge. The replica's emitter at 0.5 uA charges the pair's gate capacitance
     slowly (the reference input still rose by 9 mV from 6 to 11 ns at ss_bcs_hot). That slow rise of
     the target is also what keeps this cut from winding up. With the replica and followers at four
     and eight times the current the target settles sooner, but the loop overshoots and rings again
     (least Vce down to 0.27 V). Releasing the reference input from the hold node instead of from
     ground winds the loop up at en (least Vce down to 0.26 V), because the switch holds the hold node
     near the replica while en is low.
   - A replica of ten times the area at 5 uA gives the same target and, by its gm, should settle in
     about 1 ns (an estimate). Released at en it winds up again (least Vce 0.365 V at ss_bcs_hot).
     Held at ground for a further 3 ns by a delayed copy of en, it settles ss_bcs_hot's upper edge at
     305 mV (least Vce 0.423 V), but overshoots at ss_wcs_hot's upper edge (328 mV, then 289 mV at
     11 ns) and leaves ff_hot_low's upper edge at 314 mV with a least Vce of 0.410 V.
   - The pmos pair's sources sit at 1.07 V at ss_wcs_hot, so a real tail source would have about 30 mV
     at 1.1 V. The offset under mismatch, the loop's own stability row and the tune bench's settled
     start with the loop's state were not done, and the loop is not in the design.

## Quiet common mode

The quiet bench biases the chain with the oscillator's en low, so that its tail current runs into the
steering dummies and the pair has too little gain to start. It kicks the driver's bases in common
mode and then differentially, and reads the ringing at the quad over the last ns of a 6 ns record.

- The first reading at tt gave 2.4 mV of common mode at the quad, all of it the curvature of vlo_cm
  still settling (3 ns time constant after enable). The measurement now subtracts a cubic fitted over
  the window, and tt reads 0.005 mV.
- With the buffer's 80 ohm center tap shorted, the quad's common mode grows to 141 mV at 82 GHz
  and the driver bases' to 244 mV (quiet bench, tt, scratch copy of the buffer), so the bench does
  catch a common-mode oscillation.

## Drawn core

The oscillator core is drawn by layout/osc_core.tcl from the kit's generators: Magic's for the MOS
devices and cap_cmim, and KLayout's npn13G2 PCell with Nx = 10, which Magic reads as it is. The pair
sits beside the axis with the dummies outboard, the primary units in one row on each collector's
TopMetal1 sheet with the switches in rows above, the secondary bank, fixed base capacitor and varactors
below the pair, and the tail, its segments and its bypass at the bottom. The benches simulate Magic's
extraction (capacitance only) with equal fingers folded into m by kokako/pex.py.

Failures met while drawing, with cause and fix:

- Magic keeps every finger as its own device, 629 MOS lines for 41 devices of the schematic. Device
  evaluation sets our run time, so the netlist is folded. Folding the fingers into one wider device
  with ng drops most of each finger's outer fringe capacitance, because the kit's model scales it with
  1/ng (21% of the gate capacitance of a three-finger device, op and AC at 10 GHz, tt). Equal fingers
  are folded into m instead, which reproduces the separate fingers, with the junction areas averaged
  per net.
- Magic's cap_cmim generator draws a 2 um unit when asked for a smaller one. Given lmin = 1.14 um it
  draws the size asked for, but such a unit keeps its TopVia1 only with no surround.
- Magic does not take the PCell's own Via1 between each emitter and the Metal2 strap, so the emitters
  came out open. The vias are drawn again on the same places.
- A collector stack without its Via4 left both collectors open in LVS. The slip is kept as the planted
  layout fault.
- Metal3 lines that ended at a switch's outline missed its strap by 50 nm, because the strap starts
  0.05 um inside. The lines now overlap the strap by 0.3 um.
- A pmos cell carries its n-well 0.31 um beyond the diffusion, so the strap vias fell beside the
  stripes until the offset was added.
- The generator's gate bars are notched around their vias, and a single finger's bar is under the
  Metal2 area rule. Stubs that ended inside the notches left 5 nm slots. The bars are filled.
- TopMetal1 must enclose TopVia1 by 0.42 um, and the first collector and base stacks gave 0.15 to
  0.35 um.
- LU.b: every part of N+ diffusion outside NWell must lie within 20 um of a substrate tie. With ties
  only in the t0/t1 and t2/t3 gaps of the tail column and under its halves, the middles of t1s and t2s
  lay 24 um from a tie and the middle of t3s 20.06 um. The kit's deck keeps a whole polygon that
  reaches a tie's halo anywhere, so the DRC that signoff runs found nothing. The tie rows now span the
  wider of their two rows, Metal1 rails beside t1s and t2s join the t0/t1 and t2/t3 rows, and a tie in
  a 1.8 um gap above the tail halves reaches the bus's tie by rails down both sides. A KLayout run over
  each part of the N+ diffusion (ties grown in 0.5 um octagon steps, outside the project, on the layout
  at 15f804c) finds none past 15 um and some past 14 um, and finds the three places above on the old
  layout. The core is 120 by 315.66 um.

### Collector wiring

Figures from the extraction of the pair row, the primary bank and the steering alone:

- The first drawing loaded each collector with 23.7 fF. Of this, 8.9 fF went to the emitter, because
  the collector stack ran 0.25 um beside the emitter strap from Metal2 to Metal5, and 8.1 fF to ground,
  mostly the perimeter fringe of TopMetal1 (37 aF/um in the kit's extraction rules) of a sheet that
  joined the primary units stacked in a column.
- The collector now rises on Metal1 widened to 2.3 um, so Metal2 and above start 1.1 um clear of the
  emitter strap, and the primary units sit in one row on the collector sheet. Each collector carries
  13.9 fF: 5.6 fF to ground, 3.0 fF to the emitter, 2.0 fF to its own base and 3.1 fF to the bank's
  switch nodes.
- Metal3 to Metal5 over the emitter strap, so that it carries the tail current, raised this to
  14.75 fF in the extraction of the whole core: 5.5 fF to ground, 4.9 fF to the emitter, 1.0 fF to its
  own base and 3.1 fF to the bank's switch nodes. The strap stays 1.5 um clear of the collector stack.
- The 10.4 fF a side to ground and the emitter replace the fixed primary capacitor (5.7 fF across, or
  11.4 fF a side), which is removed. The base wiring of the bank block's TopMetal1 sheets (38 fF to
  ground, 27 fF across to the other base and 21 fF to vtune) comes out of the fixed secondary capacitor.

### Switch capacitance

With full-height Metal2 on every source and drain stripe, the extraction put 154 fF across the bit-3
secondary switch and 19.5 fF across the bit-3 primary switch, whose unit is 23 fF, so both banks kept
most of their capacitance when off. The straps now use the generator's split vias (source vias in the
lower 30% of the stripes, drain vias in the upper 30%), and the primary switches use 2.4 um fingers,
half as many for the same width, so that their straps sit 0.85 um apart. The extraction then gives
88 fF and 10.3 fF. Most of the rest is the Metal1 comb of the stripes, which any finger layout has.

### Re-tune

Tune bench on the extracted core at tt. The rows marked scratch ran on edited copies of the folded
netlist and the schematic outside the repository.

| Step | Lowest (GHz) | Highest (GHz) | H3/H1 (%) |
|---|---|---|---|
| First drawing, schematic tank | 54.00 | 62.43 | 23.68 |
| No fixed primary capacitor, fixed secondary 20.97 um | 54.81 | 63.76 | 28.63 |
| Split strap vias (scratch) | 54.81 | 64.60 | 27.45 |
| Fixed secondary 20.0 um (scratch) | 56.00 | 66.56 | 22.43 |
| and 9.56 um secondary units (scratch) | 55.24 | 66.41 | 22.72 |
| and lp 238 pH (scratch) | 55.36 | 66.64 | 26.19 |
| and lp 226 pH (scratch) | 55.50 | 66.84 | 30.17 |
| 9.7 um units, fixed secondary 20.2 um, lp 226 pH | 54.99 | 66.30 | 31.81 |
| and the emitter strap under Metal3 to Metal5 (landed) | 55.00 | 66.38 | 31.99 |

- The second step gave 26.01% at fast_hot, where the schematic had 28.57%.
- The landed core gives 52.84 to 63.87 GHz and 29.87% at slow_cold, and 57.52 to 68.74 GHz and 28.58%
  at fast_hot, so both band ends keep more than 1% of margin.
- The extra range of the larger units makes up for the switches' drawn source-drain capacitance, and a
  smaller fixed secondary capacitor widens the tuning ratio. A higher fundamental with the same upper
  resonance cost H3/H1 (22.4% in the scratch runs), and a smaller primary inductance restores it.
- The tank equations (tank/tank.toml) still hold the 250 pH design. The 226 pH comes from these runs
  on the extracted core.

After the drawing, at fast_hot, bank 0, the pair's current passed 90% of its final value only
1.39 ns after en (startup bench, CI run at 6c0f118), because that mark was read on the pair's own
current, which the oscillation raises. The mark is now read on the dummies' current (Symmetric core,
below).

Other changes that the drawing made:

- The primary pull-downs are 1 um wide instead of 0.3 um, the narrowest finger the straps take.
- The tail and its bypass are drawn in two halves, and the fixed secondary capacitor in two crossed
  halves, because the generator stops at 30 um.
- The planted circuit fault of the sign-off configuration moved from the fixed secondary capacitor,
  which is now drawn, so that a slip in its schematic line no longer reaches the benches, to the
  secondary inductance of the tank, entered at twice its value. A slip of ten there stopped the
  oscillation, which the fault check reports as an error, not a catch.

## Symmetric core

### The start came from the en edge

With the kick removed, the first drawing still started in 1.65 to 3.32 ns at every locked corner,
and startup_kick read 0.106 to 0.253 mV, so the row passed with no kick at all. The schematic core
with a 0.01 mV kick left 0.0015 to 0.0036 mV at the same moment. The cause was the drawing. At en the
pair's current rises from about 0.5 to 5 mA within 0.1 ns, so the collectors' and the bases' common
mode ring, and any capacitance that differs between the two halves turns that into a differential
start.

We found the share of each cause by editing copies of the extracted netlist outside the repository
and running the startup deck with the kick removed (tt, bank 0, envelope of the differential
collector voltage at the pair's 90% time).

| Netlist | Start without kick (mV) |
|---|---|
| First drawing as extracted | 0.254 |
| Every wire capacitance averaged with its mirror image | 0.126 |
| Every switch's drain and source junctions made equal | 0.135 |
| Both | 0.000007 |
| Mirrored drawing, below, as extracted | 0.0078 |

- The bank lines reached the bases unequally. Each secondary bit's gate line ran on Metal4 from the
  left edge under the bp sheet, and the trunks ran down the left edge only, so b0 to b3 coupled 1.45
  to 2.29 fF into bp against 0.01 to 0.85 fF into bn.
- The fixed base capacitor's crossing put bn's bar at the top of the bank block and bp's at the
  bottom beside the bit-3 units, so bp carried 4.3 fF more to the s3 nodes and the dbase bar
  coupled more into bn.
- Every differential switch with an even finger count has one more source stripe than drain
  stripes, so one side of the switch carried 0.72 um2 (primary) or 1.46 um2 (secondary) more
  junction than the other.

The drawing is now mirrored about the axis. The bank lines run under each row to both edges, the
trunks, their stubs and the lines above the primary bank are drawn on both sides, each primary gate
bar leaves to a track on each side, and dbase comes down both edges to the dummies' bases. The fixed
capacitor's plates both rise into one Metal5 band and cross the axis in a second band, twisting at
the axis where bn drops to Metal4 under bp for 3 um. Every differential switch has an odd finger
count (3, 5, 11 and 23 on the primary, 11, 23, 47 and 95 on the secondary), with its finger width
moved by less than 0.2% of the total width. The core grows from 110 to 120 um wide.

The taller secondary fingers moved the bank block's bottom row 0.8 um down, onto the tail block's top
row (Metal1 to Metal3 spacing errors in DRC). The tail block moved down by 1 um.

Extracted coupling (fF) of each line that swings at en and of the bank lines into the bases and
collectors, before and after (Magic's extraction of the drawn core, make layout):

| Line | bp | bn | cp | cn | bp, mirrored | bn, mirrored | cp, mirrored | cn, mirrored |
|---|---|---|---|---|---|---|---|---|
| en, enb, enbuf | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| dbase | 1.457 | 1.634 | 0 | 0 | 1.528 | 1.534 | 0 | 0 |
| emitter | 14.840 | 15.031 | 4.881 | 4.881 | 14.872 | 14.900 | 4.881 | 4.881 |
| tail_drain | 0.039 | 0.039 | 0 | 0 | 0 | 0 | 0 | 0 |
| ntail | 0.105 | 0 | 0 | 0 | 0.105 | 0.105 | 0 | 0 |
| b0 | 1.455 | 0.007 | 0 | 0.025 | 1.442 | 1.442 | 0.025 | 0.025 |
| b1 | 2.287 | 0.264 | 0 | 0 | 2.286 | 2.286 | 0 | 0 |
| b2 | 1.831 | 0.456 | 0 | 0 | 1.829 | 1.829 | 0 | 0 |
| b3 | 1.631 | 0.854 | 0 | 0 | 1.629 | 1.629 | 0 | 0 |
| vtune | 21.020 | 20.523 | 0 | 0 | 21.023 | 21.023 | 0 | 0 |
| vss | 37.894 | 38.337 | 5.515 | 5.518 | 32.745 | 32.944 | 5.498 | 5.519 |

The steering inverters stay at the top left, where they couple nothing into the bases or the
collectors. Inside each switch row the bank line still couples more into the node on the upper strap
band (for example b3 to p3a 4.4 fF against 7.3 fF to p3b), and vss correspondingly more into the
other, because the split strap vias put the two nodes on different bands. The sum of the two, both
of them AC ground, differs by less than 1.1 fF on every bank node.

### Both kick polarities

The startup bench runs the kick in both polarities in one deck, a reset between the two transients.
While the start is small it is linear, so half the difference of the two differential collector
waveforms is the kick's own response and half their sum is what the en edge puts there.
startup_kick reads the envelope of the kick's share at the pair's 90% time, and startup_time keeps
the slower start. The bench prints the en edge's part beside it (en_mv_at_tail90). A second transient
without the reset crashed ngspice, and an alter before the reset was undone by it.

The pair's 90% time is read on the dummies' current (the core's vcc port), as the time at which
they have given up 90% of their standby current. The oscillation cannot move it, and the inverters'
switching current only delays the crossing. At fast_hot, bank 0, it is 0.118 ns, where the pair's own
current gave 1.39 ns. At ss_bcs_hot, where the pair carried 3.0 mA 0.2 ns after en, the dummies have
given up 90% at 0.194 ns. The tail's drain and ntail were therefore not held stiffer.

Startup bench on the mirrored core (`signoff sim signoff/kokako.toml startup --corner
tt,slow_cold,fast_hot --samples 0 --at bank=0,15`; the CI run at 32d141a gave the same figures):

| Corner, bank | t90 (ns) | Pair at 90% (ns) | Kick's share (mV) | en edge's part (mV) |
|---|---|---|---|---|
| tt, 0 | 1.675 | 0.143 | 0.227 | 0.0060 |
| tt, 15 | 2.405 | 0.138 | 0.143 | 0.0102 |
| slow_cold, 0 | 1.457 | 0.192 | 0.278 | 0.0042 |
| slow_cold, 15 | 2.121 | 0.185 | 0.159 | 0.0060 |
| fast_hot, 0 | 1.957 | 0.118 | 0.245 | 0.0071 |
| fast_hot, 15 | 2.750 | 0.112 | 0.202 | 0.0130 |

The same runs with the kick removed (a copy of the deck with both sources at 0, outside the
repository): startup_kick reads 0 mV at every corner and bank end and fails, and the oscillator
starts later, in 2.218, 3.154, 1.974, 3.015, 2.479 and 3.366 ns in the order of the table, from the
en edge's 4 to 13 uV.

On the first drawing the same bench read an en edge's part of 0.094 to 0.262 mV, as large as the
kick's share at tt and fast_hot, bank 0.

### The core's own configuration

signoff/osc_core.toml listed the transformer, the inductor, the bias network, the buffer and the
driver as cells, so signoff judged third_harmonic there on the schematic ("transformer, inductor,
bias, buffer, driver has no layout yet", CI run at 2ac48e1). The core is now the configuration's only
cell, the windings come in through its [spice] include, and the tune bench includes the bias
network, the buffer and the driver itself (`--fixtures`). `signoff sim signoff/osc_core.toml tune
--corner tt` then read 31.99% "met" on the extracted netlists (first drawing), and in the CI run at
32d141a the configuration judged third_harmonic on the layout (31.38, 29.89 and 27.93% at tt,
slow_cold and fast_hot) and ended SIGNOFF PASS.

### The tank script against the built tank

tank/tank.toml still holds the 250 pH design, while osc.spice builds 226 pH. The check mode of
tank/tank.py (make tank) reads the windings from osc.spice and the capacitances at bank 8, vtune at
VCC/2, from an AC run of the extracted core with the bias network, the buffer and the driver, and
solves nothing. On the first drawing it failed: the primary's own resonance with the built
capacitance is 47.43 GHz, 2.51% above the 46.24 GHz that osc.spice used to set Q = 10. That figure
was the 250 pH design's resonance, and it stayed when the primary was trimmed to 226 pH. fp and fs in osc.spice are now
the built windings' resonances (47.43 and 21.31 GHz), so Q = 10 holds where each winding resonates.

The primary's differential capacitance moves with frequency, from 56.6 fF at the lower resonance to
52.0 fF at the upper one, because the buffer's input network resonates near 35 to 38 GHz. The check
takes each winding's capacitance at its own resonance.

### Fresh clone

- `make sim-tt` on a fresh clone stopped with "there is no file build/pex/osc_core.spice", because it
  did not build the layout. sim-tt, signoff, band-edges and crossed-corners now depend on it.
- With build/cal_sar.vvp missing, ngspice ran the system deck to its end with the logic dead, and the
  bench failed later with "never rises through 0.55". The bench now checks every file that a d_cosim
  model names before it starts ngspice, and treats "Unable to open input file" and the co-simulator's
  count mismatch as failures.
- The tank test skipped its ngspice test where ngspice was missing. It now fails there.
- The six chain dev decks that differed in two numbers, and the dev decks that no note cites, were
  removed. The dev decks that include spice/osc.spice run as benches of a configuration that
  includes signoff/kokako.toml, whose inductor cell gives the tail inductor its subcircuit; one that
  lists only their blocks stops with "unknown subckt inductor".

## Real-number model

model/lo_model.sv models the chain from en, bank, vtune and the gain code to the quad, the tap and
the comparator. Its parameters are written at each corner by the model bench's own block runs: the
core at the lower band edge, a tuning table of the 16 codes at three vtune points, a start-up run
from the kick, the buffer and driver at every code from the core's collector waveform, and the
detector with the comparator around the threshold. The bench then calibrates the model with cal_sar
in Icarus and runs its own transistor calibration (the system deck at the lower band edge), and
compares the two calibrated amplitudes.

- The first detector sweep (0.40 to 0.62 V through 25 ohm) never crossed the threshold at tt, because
  the quad's gates divide the source. The sweep is now scaled to the 500 mV target and runs 5 ns
  longer, so that the comparator sees several clocks after the crossing at slow_cold too.
- On a pure 60 GHz sine the threshold read 507.2 mV at tt, and on the driver's own waveform at the
  quad (scaled, through 5 ohm) 516.3 mV. In the system deck at tt the transistors kept code 6 with
  511.3 mV at their decision, which only the second reading explains. The threshold is now read on
  the driver's waveform.
- One settling time did not fit both directions of a gain change. A step up settles in 1.28 ns at tt
  and 3.14 ns at slow_cold, because a unit's gate charge pulls ndrv down, while a step down settles in
  0.28 ns. With one time constant the model's result at tt was 525.4 mV, against 519.0 mV with two.
- Code 4's amplitude read 9% low at slow_cold (368.5 against 405.5 mV) when it came from a step run
  still settling after 4 ns. Every code's amplitude now comes from its own run.
- With a tuning table at the two vtune ends only, the model's f_lo at the tt lower band edge was
  58.006 GHz against the transistors' 58.351 GHz. Most of a bank's tuning lies in the lowest quarter
  of vtune, so a point at VCC/4 was added, and the model reads 58.324 GHz.
- The buffer and driver runs read 1.4% above the system deck at tt (2.4% at code 0). In a scratch
  system run with the collectors saved, the collectors' third harmonic was 174.0 mV against 179.0 mV
  in the settled core run, and the chain's gain 2.94 against 2.90. Not resolved; it is inside the
  agreement, which reads 0.115 to 0.203 dB (signoff sim of the model bench at 77a2b45, three locked
  corners).
- At tt the model keeps code 6 by a narrow margin: its amplitude at code 6's decision is 516.2 mV
  against a flip point of 516.7 mV. A flip either way changes the result by one code, 0.4 to 0.5 dB
  there, which the agreement would still hold.
- The codes span 6.0, 4.5 and 7.5 dB at tt, slow_cold and fast_hot (gain_steps, signoff sim at
  99db0f3), not the plan's 9.5 dB, because the chain compresses at the upper codes: the step from
  code 6 to 7 is 0.35 dB at tt and 0.22 dB at slow_cold. Every step is positive and at most 1.88 dB
  (gain_step_least and gain_step_largest). The reach of the codes over the crossings belongs to the
  Crossed corners notes.
- In the first cut the model's third harmonic and chain gain came from the lower band edge alone, so
  the model gave one code and one amplitude at every bank and vtune of a corner, and the model sweep
  could not show the amplitude move across the band (the transistors' calibrated amplitude moves by
  up to 3.1% from one band edge to the other, system and system_high, CI run at 32d141a). The bench
  now also runs the core, buffer and driver at the upper band edge, and the model follows f_lo on a
  straight line between the two edges' values, holding the nearer edge's values outside them.
- The first model sweep failed every Icarus run, because run_model started vvp inside a run folder
  given by a relative path, and vvp then could not open its own image. run_model now takes the
  folder's absolute path, and a test runs it with a relative one.
- Icarus 13 compares a string in a case statement as a zero-width vector, so the parameter reader
  matches names with ==.
- On the retuned tank and chain, model_agreement read 0.001, 0.706 and 1.777 dB at tt, slow_cold and
  fast_hot (CI run at 94df0d2), over 1 dB at fast_hot. There the model's code 4 gives 526.1 mV against
  its threshold reading of 509.1 mV, so it clears the bit and ends at code 3 (426.1 mV). The system
  run's quad amplitude during the code 4 trial is 517 to 522 mV and 522.3 mV at its decision, and the
  transistors keep the bit and end at 522.8 mV. So the calibration's own threshold at fast_hot lies
  above 522.3 mV, while the model bench's ramp on the quad waveform reads 509.1 mV and the threshold
  bench's pure sine 494.2 mV. At slow_cold the codes differ for another reason: the model's code 3
  gives 538.1 mV against the transistors' 523.6 mV, on a threshold reading of 531.7 mV. Both corners
  sit within 3% of a threshold, where any error flips a whole step (1.6 to 1.9 dB). One suspect is the
  comparator: on the threshold bench's ramp it flips one to two clocks after the crossing (Divider of
  like parts), and in the system it decides three clocks after a step from a code well under the
  threshold. That was not run. Not fixed; the row stands in the pending list.

## Calibration logic

benches/logic_bench_tb.sv checks cal_sar around the model, and benches/logic_reset_tb.sv checks the RTL
and its Yosys netlist for unknown outputs. flow/flow.py takes cal_sar through the kit's stock
OpenROAD flow at 500 MHz and times the routed block at the slow and fast Liberty corners with a 5%
derate. None of the benches found a fault in cal_sar, and the RTL is unchanged.

- In the first logic bench the flops stayed unknown until the first clock, because a reset level held
  from time zero is no edge to an asynchronous reset. The testbench now asserts rst_n at 0.4 ns.
- After en is low for a single clock in a search, the last search's code stays on gain for one more
  clock, until the synchroniser passes the drop on. This is the synchroniser's latency, not a fault,
  so the bench reads a trial as the rise of its bit.
- The model settles within a clock, so with each bit decided on the second clock of its trial (the
  slip of design review R11, tests/faults/cal_sar_second_clock.patch) its searches still end on the
  right codes. The bench catches that slip by the trial and done times against the logic's constants
  and by eight searches against a comparator that changes at every clock (86 failures at b9b934c).
- The first flow run had 0.06 ns of setup slack without a derate, and en_sync[0]/D was an
  unconstrained endpoint. The SDC now carries the 5% derates, comp's input delay of 0.9 ns from the
  comparator's settling, and en's one-period bound with its hold check removed, because en meets the
  synchroniser.
- OpenROAD 26Q2's report_worst_slack has no -corner option, so the timing script uses
  sta::worst_slack_scene.
- The detailed router leaves an empty report when it ends clean, so the reader accepts zero only when
  the router's log ends with "Number of violations = 0" and "Complete detail routing".

## Run time

In the CI run at 32d141a every bench fitted its budget: tune took 232 to 264 CPU s against 480, system
220 to 265 s and system_high 249 to 255 s against 720, on the mirrored core and with the startup
bench's two transients. The same benches had taken about 2.3 times as long in the CI run at 6c0f118,
so the machine, not the benches, made most of that difference. The attempts below were made on the
slower machine.

In the CI run at 3e89885 the model bench took 907, 889 and 973 CPU s at tt, slow_cold and fast_hot,
over its budget of 900 s at tt and fast_hot. Its tuning table (48 settled points, 311 to 353 s) and its
own transistor calibration (256 to 277 s) are two thirds of it, and the upper band edge's core,
buffer and driver runs, added for the model's band-edge gains, 74 to 92 s. The same tuning table took
290 s at tt in a signoff sim with eight runs sharing the machine. Not reduced yet.

In the CI run at 94df0d2, on the retuned tank and chain, it took 883, 874 and 977 CPU s, still over
900 s at fast_hot, with its tuning table at 326 to 381 s. In the CI run at 29ad995 the same commit's
model bench took 927, 916 and 992 s, over 900 s at every corner. Not reduced yet.

CPU per run is read from the bench's command.log ("ngspice CPU" or "tuning CPU") of a
`signoff sim` run at tt with one core. Every run below is on the schematic. The machine was shared,
so the same deck gave 825 and 736 s in two system_high runs with the same iteration count to
within 3 in 314000. The iteration counts from `rusage all` are therefore given beside the CPU.

### Why a step at bank 4 costs more

| Run (tt) | Bank | Accepted points | Rejected points | Iterations | CPU (s) |
|---|---|---|---|---|---|
| system, before | 10 | 72506 | 2975 | 263056 | 705 |
| system_high, before | 4 | 77720 | 14413 | 313798 | 825 |

Both records are 28 ns at a 0.4 ps step. Matrix load (device evaluation) takes 81% of the analysis
time in both, so the cost follows the iteration count. At 62.7 GHz the error-controlled step of the
gear integration falls just below 0.4 ps over part of each cycle, so one point in six is computed
and then rejected, and the shorter steps after a rejection add 7% more accepted points. The
shortened steps are spread evenly over the record from 2 ns on (about 1600 steps under 0.39 ps a
ns, against 750 at bank 10), so no single event in the calibration causes them. At 58.3 GHz the
error-controlled step stays above 0.4 ps over most of each cycle.

### system_high

- `.options maxord=3` in the system deck changed nothing: 314364 iterations and the same figures
  (system_high, tt). ngspice raises the order of gear integration only from 1 to 2.
- `.options method=trap` in the system deck removed the rejections (11 left, 70307 accepted points)
  and cut the iterations by 20% to 251301, 565 CPU s (system_high, tt). The figures moved: the
  fundamental rose by 0.045%, the LO amplitude at a given code by about 2%, and the calibration
  ended at code 4 with 497.0 mV instead of code 5 with 510.8 mV. The project uses gear because it
  cured "timestep too small" stops of the kit's MOS, and trap was run at tt only, so it is not kept. Its first record also had repeated time stamps after the breakpoint at
  20 ns, because wrdata writes ten digits, and the bench refused it.
- The record after done was cut from 3 to 2.2 ns (T_SETTLE, the 1 ns window and the 0.07 ns by
  which done lags its clock edge). On the records of the runs before, the figures of the record cut
  at 27.2 ns against the whole 28.03 ns agree within 0.07% in LO amplitude, exactly in gain code and
  fundamental, and within 0.04 mV in ndrv_error (system and system_high, tt). The run with the
  shorter record took 304818 iterations and 644 CPU s, and read 510.8 mV at code 5, 62.759 GHz and
  an ndrv_error of 0.209 mV instead of 0.173 mV (system_high, tt). ndrv_error moves because the
  clock edges are found where the clock crosses its own mean over the record, and a shorter record
  moves that mean. This cut is kept, but it saves only 3%.

| Attempt | Run (tt) | Iterations | CPU (s) | Figures |
|---|---|---|---|---|
| before | system_high | 313798 | 825 | 510.8 mV at code 5, 62.759 GHz, ndrv 0.173 mV |
| 1: maxord=3 | system_high | 313801 | 736 | unchanged |
| 2: trap | system_high | 251301 | 565 | 497.0 mV at code 4, 62.787 GHz, ndrv 0.170 mV |
| 3: record to done + 2.2 ns | system_high | 304818 | 644 | 510.8 mV at code 5, 62.759 GHz, ndrv 0.209 mV |

The system bench at the lower band edge runs the same deck. With the shorter record it took 255307
iterations (263056 before) and 577 CPU s, and read 492.9 mV at code 4 and an ndrv_error of
0.198 mV (system, tt).

system_high still misses its budget with gear: 304818 iterations against 263056 for the lower band
edge, whose 543 s in the CI run at 4320478 was inside 12 minutes. Only an integration with a smaller
truncation error at 0.4 ps (trap) brings it under that count, and it needs runs at slow_cold,
fast_hot and the mismatch samples before it can replace gear.

### chain and chain_high

The chain deck now records 9 ns instead of 15. The amplitude's rise after enable is over by then,
and the power figure still averages one whole 2 ns comparator clock period. On the 15 ns records
of the runs before, `python3 -m kokako.post settling` gives the figures of the record cut at 9 and
10 ns against the whole record:

| Figure | Tolerance | chain, 10 ns | chain, 9 ns | chain_high, 10 ns | chain_high, 9 ns |
|---|---|---|---|---|---|
| lo_amp_mv | 0.5% | -0.09% | -0.15% | -0.03% | -0.08% |
| hrr_db (dB) | 2 dB | +0.82 | +1.62 | -0.08 | -0.45 |
| power_mw | 0.5% | -0.02% | -0.03% | -0.01% | 0.00% |
| vce_peak_v (mV) | 5 mV | -0.6 | -0.6 | -0.3 | -0.4 |
| vce_min_v (mV) | 5 mV | +0.6 | +0.9 | +0.5 | +0.8 |
| f_lo_ghz | 0.01% | 0.00% | 0.00% | 0.00% | 0.00% |

The 20 GHz residue behind hrr_db is about 0.3 mV, and in the one-ns windows from 5 to 15 ns of
the same chain run it reads 65.3 to 66.95 dB, so its tolerance is the spread of a settled record
rather than a settling error. Every run of the bench now also compares the LO amplitude of its
last ns with the ns before, and fails above 1%.

| Attempt | Run (tt) | Iterations | CPU (s) | Figures |
|---|---|---|---|---|
| before, 15 ns | chain | 159964 | 400 | 580.1 mV, 65.32 dB, 38.64 mW, Vce 1.242 / 0.557 V |
| 1: 10 ns | chain | 100975 | 271 | 579.6 mV, 66.14 dB, 38.63 mW, Vce 1.242 / 0.558 V |
| 2: 9 ns | chain | 89235 | 183 | 579.3 mV, 66.95 dB, 38.63 mW, Vce 1.242 / 0.558 V |

With the drawn core the 9 ns record was too short at fast_hot: the CI run of the drawn core stopped
at the guard, with 592.1 mV in the ns before the last and 598.8 mV in the last (1.1%). The deck now
records 11 ns, and chain at fast_hot then reads 605.6 mV (signoff sim, 227 CPU s). In the same CI run
chain_high at fast_hot (bank 7, vtune 0.3154 V) stopped in its operating point on a singular matrix at
the parasitic base nodes of two bias-network HBTs. A 1 Gohm shunt on every node of the chain deck,
against the default 10 Gohm, lets it converge (signoff sim, 69.6 dB, 638.2 mV).
| before, 15 ns | chain_high | 170712 | 380 | 539.0 mV, 61.78 dB, 37.36 mW, Vce 1.212 / 0.511 V |
| 1: 10 ns | chain_high | 109930 | 253 | 538.8 mV, 61.70 dB, 37.36 mW, Vce 1.212 / 0.512 V |
| 2: 9 ns | chain_high | 97772 | 216 | 538.6 mV, 61.33 dB, 37.36 mW, Vce 1.212 / 0.512 V |

We keep 9 ns: from the 5.4 to 7.4 minutes of the CI run at 4320478 it scales to about 3.3 to
4.4 minutes, and 10 ns would leave chain_high at slow_cold near 4.9.

### tune

Each run of the tune bench is an LTE-limited transient: over the 1.2 ns record the step averaged
0.37 ps against the 0.5 ps limit, and a quarter of the points were rejected (code 0, vtune 0, tt:
3347 accepted, 1083 rejected, 14230 iterations).

The first attempts kept the bench's 1.2 ns record and changed its start:

| Attempt | Run | Iterations of one run (code 0, vtune 0, tt) | CPU per bench run (s) | tuning_low, tuning_high, code_overlap, third_harmonic |
|---|---|---|---|---|
| before | tune, tt | 14230 | 655 | 54.967 GHz, 66.691 GHz, 780.9 MHz, 23.53% |
| before | CI run at 4320478, fast_hot | | 687 | 57.58 GHz, 69.36 GHz, 964 MHz, 23.81% |
| 1: .ic of 4 mV at the bases only | single runs, tt | 12311 | | |
| 2: and step limit 0.35 ps, four vectors saved | tune, tt | 11182 | 535 | 54.922 GHz, 66.725 GHz, 795.7 MHz, 28.54% |
| 2, closing run | tune, fast_hot | | 582 | 57.528 GHz, 69.340 GHz, 956.9 MHz, 26.87% |
| 3: record 0.9 ns, 0.5 ns window | against a 2.4 ns run, tt | | | H3/H1 up to 1.41 points high, dropped |

- The old .ic (collectors 0.3 V and bases 0.11 V from rest) left a DC current in each winding that
  rang the tank at 4.1 V differential, and H3/H1 was still rising at 4 ns (23.53% over 0.6 to
  1.2 ns, 31.8% at 4 ns, code 15, vtune 0, tt).
- These attempts compared the 1.2 ns reading with a 2.4 ns run, which is not settled either,
  because the pair's temperatures and the tail line take more than 10 ns (Settled third harmonic,
  above).

The bench we keep starts each run at its settled temperatures and tail drain, with a 1.0 ns record
and a 0.4 ns window, and each code starts from the trend of the two before it.

| Attempt | Run | Transient runs | CPU per bench run (s) | tuning_low, tuning_high, code_overlap, third_harmonic |
|---|---|---|---|---|
| 4: settled start, 1.0 ns | tune, tt | 37 | 503 | 54.890 GHz, 66.731 GHz, 783.9 MHz, 29.28% |
| 4 | tune, slow_cold | 36 | 463 | 52.664 GHz, 64.033 GHz, 493.6 MHz, 30.56% |
| 4 | tune, fast_hot | 37 | 552 | 57.491 GHz, 69.311 GHz, 857.6 MHz, 28.57% |
| 5: 0.8 ns record, 0.35 ns window | codes 0 and 15, tt | | | H3/H1 halves 33.82 then 35.46% at code 15, dropped |

- The three runs of attempt 4 shared the machine with five other runs. Five of the 37 transient
  runs at each corner are second runs, at codes 0 and 1, whose start is not yet carried by a trend.
- A step limit of 0.35 ps on the deck of attempt 4 took 15.3 CPU s against 13.3 s with 0.5 ps
  (code 10, vtune 0, tt), so the limit stays at 0.5 ps.

The tune bench still misses its budget at tt and fast_hot by 5 to 15%, and meets it at slow_cold.
In the CI run at e06cfae, with eight runs sharing the cores, the same bench took 546 to 648 CPU s,
and 497 to 584 s in the core's configuration.
