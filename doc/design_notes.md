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
- The buffer HBT's Vce stays at 0.22 to 0.36 V at every corner, below the 0.55 V the review asks at
  slow_cold. The nmos cascode's source sits at 0.28 to 0.40 V at slow_cold with its gate at VCC,
  mostly through body effect, so no sizing of an nmos cascode under VCC can reach it. This case is
  still open (listed as pending). A pmos folded cascode is the likely fix.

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
- The comparator's input offset has a sigma of 3.6 mV (six samples at tt), about 11 mV at the quad,
  so the offset budget of 20 mV at three sigma is not met yet. Tripling the input pair's area helped
  only 1.5 times, which points at the latch. A preamplifier is the likely fix.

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
