# kokako-tripler

kokako-tripler is a 60 GHz LO generator and driver for an IEEE 802.11ad direct-conversion
transceiver on IHP SG13G2. An npn13G2 cross-coupled oscillator runs at 20 GHz in a transformer
tank with a second resonance near 60 GHz, so the collector current's own third harmonic builds a
strong 60 GHz voltage (Zong, Babaie and Staszewski, "A 60 GHz Frequency Generator Based on a 20 GHz
Oscillator and an Implicit Multiplier", Section II). A buffer tuned to 60 GHz extracts it, and a
driver with a 3-bit gain step delivers a calibrated swing to the mixer's switching quad. At enable a
successive-approximation calibration picks the gain code from a detector, a replica and a latched
comparator. The clean 20 GHz sinusoid at the oscillator's bases is the tap for the PLL divider.

The bias network's tail lines are static: they run whenever iref is present. The oscillator's tail
current runs in standby too, into two dummy npn13G2 on the emitter node whose bases sit at VCC, one
vbb drop above the pair's. en pulls the dummies' bases to 0 V, and the current moves into the pair
within about 0.1 ns, so the pair has gain while the stated 1 mV start-up kick is still in the tank.
The IP has no power-down. With iref removed, the oscillator pair's base bias still draws current from
VCC.

```
 iref ──► BIAS ──► static tail lines, vbb, vcas, vdb, vref, vlo_cm
                        │
 en ──────────────► steering dummies on the emitter node
 bank[3:0], vtune ──► OSC: npn13G2 pair, filtered tail, dual-resonance transformer tank
                        │ collectors: 20 + 60 GHz ──► BUFFER (CE npn13G2, CG sg13_lv, 60 GHz load)
                        │ bases: 20 GHz ──► divider tap                            │
                                                     DRIVER (npn13G2 pair, tail I0 + weighted units)
                                                                                   │
                                      mixer quad gates ◄───────────────────────────┤
                                      DETECTOR + REPLICA ──► COMPARATOR (clk) ──► cal_sar ──► gain[2:0]
```

The IP runs from one supply, VCC, of 1.1 to 1.3 V, from -40 to 105 C.

## Layout

The oscillator core is drawn in Magic by layout/osc_core.tcl from the kit's generators, mirrored about
the differential axis. The pair sits beside the axis with the dummies outboard, the primary units in
one row on each collector's TopMetal1 sheet with the switches in rows above, the secondary bank, fixed
base capacitor and varactors below, and the tail with its segments and 2 pF bypass at the bottom. The
bank lines, their trunks and the dummies' base line are drawn on both sides, so the en edge leaves 3 to
14 uV of differential start on the tank against the kick's 0.17 to 0.21 mV at the locked corners
(startup bench, CI run at c6a5baa; Symmetric core, design notes). `make layout` builds it under build/,
runs Magic's extraction and folds equal fingers into m, and every bench simulates that extracted core.
The transformer and the tail inductor stay lumped models outside the core, and the other blocks are not
drawn.

![Oscillator core layout, 120 x 316 um](doc/osc_core_layout.png)

The picture is made by `python3 doc/plot_layout.py build/layout/osc_core.gds doc/osc_core_layout.png`.

## Results

Every figure below comes from the CI run of `signoff run signoff/kokako.toml` at commit c6a5baa, on the
core with the tail's added substrate ties (15f804c). The CI runs at 94df0d2, decacf8, dbd9708 and
0485250, before those ties, gave the same figures but in fundamental_rejection (by up to 0.4 dB),
phase_noise (up to 0.05 dB), calibrated_amplitude_mismatch (444.9 to 512.1 mV), quad_quiet,
gain_step_largest at tt (1.682 dB) and calibrated_amplitude_high_edge at tt (500.3 mV). The new
extraction lists the core's devices in another order; whether that changed the mismatch samples' draws
was not checked. The figures come from runs with the oscillator core simulated through the extraction
of its layout and every other block from its schematic netlist (signoff marks the rows "schematic" for
that reason). chain and system run at the bank and vtune that put the output on or just outside 58.32
GHz; chain_high and system_high run at or just outside 62.64 GHz (benches/band_edges.toml, found on the
extracted core). Where a row runs at both bank ends, both values are given, bank 0 first.

| Row | Limit | tt | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| fundamental (GHz) | 16 to 24 | 21.95, 18.60 | 21.15, 17.81 | 22.84, 19.51 | startup, bank 0 and 15 |
| startup_time (ns) | at most 10 | 1.73, 1.72 | 1.56, 1.63 | 1.93, 2.00 | startup, slower kick polarity |
| tuning_low (GHz) | at most 58.32 | 54.73 | 52.58 | 57.22 | tune, extracted core |
| tuning_high (GHz) | at least 62.64 | 66.13 | 63.64 | 68.59 | tune, extracted core |
| code_overlap (MHz) | at least 0 | 736 | 458 | 765 | tune, extracted core |
| third_harmonic (%) | at least 25 | 32.88 | 30.33 | 34.83 | tune, extracted core |
| fundamental_rejection (dB) | at least 25 | 64.0 / 67.0 | 75.2 / 55.4 | 62.3 / 67.6 | chain / chain_high |
| hbt_vce (V) | at most 1.6 | 1.226 / 1.202 | 1.282 / 1.173 | 1.236 / 1.194 | chain / chain_high |
| power (mW) | at most 50, tt | 38.88 / 34.59 | | | chain / chain_high |
| lo_tripled_typical, lo_tripled | 2.99 to 3.01 | 3.0000 | 3.0000 | 2.9999 | system |
| calibrated_amplitude (mV) | 350 to 550 | 483.0 | 523.6 | 522.8 | system |
| calibrated_amplitude_mismatch (mV) | 350 to 550 | 454.8 to 510.1 (8 samples) | | | system |
| phase_noise, stretch (dBc/Hz, estimate) | at most -88 | -91.28 | -90.43 | -91.87 | phase_noise |
| model_agreement (dB, model against transistors) | at most 1 | 0.001 | 0.706 | **1.777** | model |
| calibration_bench (failures) | 0 | 0 | | | logic_bench (RTL with the model in Icarus) |
| calibration_reset (unknown outputs) | 0 | 0 | | | logic_reset (RTL and its Yosys netlist) |
| calibration_setup_slack, calibration_hold_slack (ns) | at least 0 | 0.0986, 0.0978 | | | flow (routed, worst of slow and fast) |
| calibration_route (violations) | 0 | 0 | | | flow |

model_agreement misses at fast_hot and stands in signoff/pending. The model puts code 4 at 526.1 mV,
over its threshold reading of 509.1 mV, and ends at code 3 (426.1 mV). The transistors keep code 4,
whose amplitude is 522.3 mV at its decision (read in the CI run at 94df0d2, not read again), and end at
522.8 mV. So the calibration's own threshold at fast_hot lies above 522.3 mV, over both the model
bench's reading and the threshold bench's 494.2 mV. The cause was not found.

The core's own configuration (signoff/osc_core.toml) holds the core as its only cell, with the
windings included as lumped models and the bias network, buffer and driver as the tune bench's
fixtures. In the same CI run it judged DRC (zero errors), LVS (match), the planted layout fault
(caught) and third_harmonic on the extracted layout, 32.88, 30.33 and 34.83% at tt, slow_cold and fast_hot, and ended SIGNOFF PASS.

Project rows from the design review and the corners work:

| Row | Limit | tt | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| startup_kick (mV) | at least 0.1 | 0.197, 0.166 | 0.207, 0.171 | 0.172, 0.188 | startup, bank 0 and 15 |
| startup_tail (ns) | at most 0.3 | 0.143, 0.130 | 0.193, 0.140 | 0.118, 0.107 | startup, bank 0 and 15 |
| hbt_vce_least (V) | at least 0.4 | 0.476 | 0.511 | 0.455 | chain |
| ndrv_settled (mV) | at most 3 | 0.68 | 0.39 | 0.53 | system |
| bias_phase_margin (deg) | at least 45 | 75.4 | 74.7 | 85.6 | stability |
| quad_quiet (mV) | at most 5 | 6.8e-8 | 3.5e-5 | 5.2e-8 | quiet |
| fundamental_rejection_high_edge, hbt_vce_high_edge, power_high_edge | | in the table above | | | chain_high |
| lo_tripled_high_edge | 2.99 to 3.01 | 3.0000 | 3.0000 | 3.0000 | system_high |
| calibrated_amplitude_high_edge (mV) | 350 to 550 | 500.4 | 491.3 | 434.2 | system_high |
| gain_step_largest (dB) | at most 2.2 | 1.683 | 1.589 | 1.832 | gain_steps |
| gain_step_least (dB) | at least 0 | 0.564 | 0.437 | 0.622 | gain_steps |
| detector_threshold (mV) | 477 to 530 | 504.4 | 510.1 | 494.2 | threshold |

The system runs ended at code 3 at tt and slow_cold and 4 at fast_hot at the lower band edge, and at
4, 7 and 3 at the upper one. The model bench writes the real-number model's parameters from its own
block runs at each corner, calibrates the model with cal_sar in Icarus and the transistors in the
system deck, both at the lower band edge, and compares the two calibrated amplitudes. In the CI run
the model chose codes 3, 2 and 3 and the transistors 3, 3 and 4, with 482.9 against 483.0 mV, 482.7
against 523.6 mV and 426.1 against 522.8 mV. gain_steps runs the core, buffer and driver alone and
reads the quad amplitude at every code; the planted fault that draws the driver's largest unit at the
size of the middle one makes the step from code 3 to 4 negative, and was caught. The logic bench
checks a calibration ending at each of the 8 codes, en dropped and rst_n asserted in a search, a
comparator stuck high and low and one that changes at every clock, en pulses shorter than the
synchroniser, a disable and a re-enable, and the time from en to done; the planted fault that decides
each bit on the second clock of its trial was caught. The flow takes cal_sar through the kit's stock
OpenROAD flow at 500 MHz; with a 5% derate the slow corner has 0.0986 ns of setup slack and the fast
corner 0.0978 ns of hold slack.

The startup bench runs the stated kick in both polarities in one deck. startup_kick is the kick's
own share of the start at the pair's 90% time (half the difference of the two runs' differential
collector voltages), and startup_tail is that 90% time, read on the steering dummies' current. The
en edge's part (half the sum) is 3 to 14 uV at every locked corner and bank end. With the kick
removed, startup_kick reads 0 mV and the oscillator starts 0.5 to 0.9 ns later (Symmetric core,
design notes).

The tune bench starts each run at the setting's settled state: the HBTs' temperatures, from their
thermal resistance and their dissipation in the oscillation, and the tail drain's mean. Its old start
read H3/H1 on an oscillation still drifting with the pair's temperatures and the tail line, which take
more than 10 ns, and gave 23.5% where a 25 ns run settles at 35.4% (Settled third harmonic, design
notes). The standby supply current of the oscillator alone (en low, startup bench) is 4.8 to 14.9 mA
with the bank code and corner (locked corners and crossings), because the tail segments switched with
the bank add 0.5 mA a code step. The buffer, driver and detector draw their currents in standby as
well, because every tail line is static.

At the crossings of the specification's ranges (outside CI, Crossed corners notes, extracted core), two
rows fail at ss_wcs_hot, the slow corner's transistors and passives at 1.1 V and 105 C (runs at 968b8ae):
third_harmonic is 19.81% at worst and under 25% at every code, and the calibration ends at code 7 with
301.0 and 192.7 mV at the band edges, under 350 mV. At the other five crossings (runs at f6d4c6c) the
calibration ends at 373.0 to 537.0 mV at both band edges and third_harmonic is 26.12% or more. The
detector's threshold bench reads 489.1 to 520.2 mV at every crossing, and both band ends keep 1% of
margin. At ss_bcs_hot (slow transistors at 1.1 V and 105 C, best-case passives) code 7 at the upper band
edge reads 368.0 to 373.0 mV, on the 370 mV that the reach rule asks of it. The crossings were not
run again on the core with the tail's added substrate ties (15f804c).

The phase-noise figure is an estimate: ngspice has no periodic noise analysis and its devices are
silent in transient, so the bench combines an impulse sensitivity found by charge injection in
transient with .noise densities at the operating point.

## Blocks

| Block | File | Ports |
|---|---|---|
| Transformer and inductor models (Q = 10) | spice/transformer.spice | p1 p2 pct s1 s2 sct; a b |
| Oscillator core (drawn: layout/osc_core.tcl) | spice/osc_core.spice | cp cn bp bn vtune b0 b1 b2 b3 ntail en emitter tail_drain vcc vss |
| Oscillator with tank (wrapper) | spice/osc.spice | cp cn bp bn vtune b0 b1 b2 b3 ntail en vbb vct vcc vss |
| Bias network | spice/bias.spice | iref en ntail nbuf ndrv ndet vbb vcas vdb vref vlo_cm vcc vss |
| Extraction buffer | spice/buffer.spice | inp inn outp outn outct nbuf vcas vcc vss |
| Driver | spice/driver.spice | inp inn lop lon loct g0 g1 g2 ndrv vcc vss |
| Detector and replica | spice/detector.spice | lop lon vdb vref ndet detp detn vcc vss |
| Comparator | spice/comparator.spice | detp detn clk dec vcc vss |
| Calibration | rtl/cal_sar.sv | clk rst_n en comp gain[2:0] done |
| Real-number model | model/lo_model.sv | en bank[3:0] vtune gain[2:0] clk; comp f_lo lo_amp f_tap tap_amp |
| Whole IP (wrapper) | spice/lo_top.spice | iref en clk gain0 gain1 gain2 dec b0 b1 b2 b3 vtune lop lon bp bn vcc vss |

The bench loads are in benches/loads/: the sg13_lv mixer quad and the npn13G2 divider input pair.
tank/tank.py evaluates the tank equations of the reference. `make tank` runs them on the tank that
is built, with the windings of spice/osc.spice and the capacitances of the extracted core with its
buffer at bank 8, checks them against an ngspice AC sweep of that tank, and fails if a winding's Q is
set more than 1% off its own resonance. At bank 8 with vtune at VCC/2 (tt) the lossless tank resonates at
20.237 and 64.870 GHz, a ratio of 3.206 (make tank on the extracted core, CI run at c6a5baa).

## Use

The project needs ngspice 45, Icarus Verilog 13, Yosys with read_slang, Magic 8.3, KLayout 0.30
with its Python module, Netgen, Python 3 with NumPy and pytest, the IHP SG13G2 0.3.0 kit under
$PDK_ROOT, and `signoff`, the sign-off command of this workplace, which runs the benches at the
corners and judges every row. Two commands cover a fresh
machine:

| Command | What it does |
|---|---|
| `make tank` | checks the tank equations on the built tank |
| `make layout` | draws the oscillator core (build/layout/osc_core.gds), extracts it with Magic and writes the netlist the benches simulate (build/pex/osc_core.spice) |
| `make sim-tt` | builds the layout and the calibration logic and runs the whole circuit at the typical corner, with the logic acting inside ngspice through d_cosim |
| `bash .ci/run` | what CI runs: builds everything from source, then `make test`, which runs the unit tests and `signoff run` on every configuration in signoff/, and prints the pending list |
| `make band-edges` | finds the bank and vtune that put the output on or just outside 58.32 and 62.64 GHz at each corner, and writes benches/band_edges.toml, which chain and system read |
| `make crossed-corners` | runs the edges, startup, stability, quiet, threshold, chain, chain_high, system and system_high benches at the six crossings of the specification's ranges, outside CI (Crossed corners notes) |
| `make flow` | takes cal_sar through the kit's stock OpenROAD flow at 500 MHz and times it at the slow and fast corners with a 5% derate, under build/flow |
| `make model-sweep` | runs the model bench's block runs at the locked and crossed corners, then the model with cal_sar at every bank code and both band edges, outside CI, and writes doc/model_sweep.md and the datasheet's curves |

Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending
with its reason, and the design is not signed off. The CI run at commit 94df0d2 ended with
`SIGNOFF FAIL kokako` on model_agreement at fast_hot. With that row in signoff/pending, the CI runs at
29ad995, decacf8, dbd9708, 0485250 and c6a5baa ended with `SIGNOFF OPEN kokako` and `SIGNOFF PASS
osc_core`. Beside it
the pending list holds three rows of the project's own that signoff does not read: the crossed
corners, the detector's threshold on the real quad waveform and the run times of the model and tune
benches.

## Status

The whole circuit works at every locked corner and in the mismatch run, with cal_sar acting inside
ngspice and the oscillator core simulated through the extraction of its layout, and the calibration
ends inside its window at five of the six crossings of the specification's ranges that we run. At
ss_wcs_hot (ss, 1.1 V, 105 C, worst-case passives and HBTs) it ends under the window and third_harmonic
misses (Crossed corners notes).
The core is drawn mirrored about its axis with zero DRC errors and an LVS match, and its own
configuration is signed off, with the planted layout fault caught. The kit's deck tests LU.b (20 um
from N+ diffusion to a substrate tie) polygon by polygon; taken part by part, in a KLayout run outside
CI on the layout at 15f804c, no part of the core's N+ diffusion lies more than 15 um from a tie (Drawn
core, design notes). The bias network's lines are static, the oscillator starts from the stated 1 mV
kick, and the untrimmed offsets add up to about 17.8 mV at three sigma (eight-sample runs at tt, design
notes). The other blocks are not drawn. These
parts stand in signoff/pending, which CI prints, each with its reason:

- model_agreement at fast_hot (1.777 dB against 1 dB), where the transistors keep a code that the model
  puts 17 mV over its threshold;
- the crossed corners: at ss_wcs_hot third_harmonic is 19.81% at worst and the calibration ends at 301.0
  and 192.7 mV; code 7 at the upper band edge at ss_bcs_hot sits on the reach rule's 370 mV
  (368.0 to 373.0 mV over three benches), the tank's upper resonance does not sit on three times the
  fundamental at every code, and the model sweep (doc/model_sweep.md, model only) ends ss_bcs_cold at
  551.2 and 557.7 mV at two in-band settings;
- the detector's threshold on the real quad waveform, 501.8 to 534.9 mV in the model bench's block
  runs, over 530 mV at three corners, against 489.1 to 520.2 mV on the threshold bench's pure sine;
- the run times of the model bench, 18.9 to 20.9 CPU minutes a run against the plan's 15, over it at
  every locked corner (CI run at c6a5baa), 14.9 to 16.2 in the CI run at 0485250 and 27.3 to 30.1 in
  the one at dbd9708; and of the tune bench, 8.05 and 8.6 against 8 at tt and fast_hot in the CI run
  at decacf8 and within its budget in the runs at dbd9708, 0485250 and c6a5baa.

cal_sar passes its logic bench and reset test and routes at 500 MHz with positive slack, and all four
planted faults (two in circuits, one in the layout, one in the logic) are caught. doc/datasheet.md is
the datasheet, with its curves.

The review of the plan is in doc/design_review.rst, and each design failure met so far, with its
cause and fix, is in doc/design_notes.md.

## Run times

CPU times of one run each, from the CI run at commit c6a5baa on 8 cores, with the drawn core:

| Bench | Runs in CI | CPU per run (min) | Plan's budget per run (min) |
|---|---|---|---|
| system (28 ns at 0.4 ps, tt with 8 mismatch samples) | 11 | 4.6 to 5.6 | 12 |
| system_high | 3 | 5.4 to 6.7 | 12 |
| chain (11 ns) | 3 | 1.9 to 2.2 | 5 |
| chain_high | 3 | 2.2 to 2.6 | 5 |
| phase_noise (reference, injected and .noise runs) | 3 | 1.9 to 2.3 | 5 |
| tune (16 codes at both vtune ends, with the bias network, buffer, driver and quad) | 3, and 3 in the core's configuration | 4.4 to 4.8, and 5.3 to 6.0 | 8 |
| model (block runs at both band edges, 48-point tuning table, the model in Icarus, the system deck) | 3 | 18.9 to 20.9 | 15 |
| threshold (the detector and comparator on a ramped 60 GHz sine, and a small-signal load point) | 3 | 1.2 to 1.4 | |
| gain_steps (the core, then the buffer and driver at 8 codes) | 3, and 3 for the planted fault | 1.5 to 1.7 (the fault's runs not read) | |
| startup, stability, quiet, logic_bench, logic_reset, flow | | not read from this run | |

The CI run at 0485250, on the core before the tail's added substrate ties, took about four fifths of
this CPU (system 4.0 to 4.5, tune 3.7 to 4.1 and model 14.9 to 16.2 minutes), and the one at dbd9708
one and a half to two times as much (system 7.7 to 11.3, tune 6.4 to 7.5 and model 27.3 to 30.1
minutes). The ties add no device to the extracted netlist, so we take most of the spread to be the
machine's speed, which we did not measure. In this run the model bench went over its budget at every
locked corner (18.9 at tt, 19.3 at slow_cold and 20.9 minutes at fast_hot; signoff/pending). The tune
bench stayed within its own, which it had exceeded at tt (8.05) and fast_hot (8.6 minutes) in the CI
run at decacf8.

The specification check of signoff/kokako.toml took 1822 s of wall time and its three planted faults
217 s, the core's configuration took 365 s for its tune runs, 12 s for DRC and 13 s for its planted
layout fault, and CI as a whole took 2461 s (41 minutes) on 8 cores, against the aim of 30. Earlier
CI runs, before the ties, took 1968 s (0485250), 3456 s (dbd9708), 2046 s (29ad995), 3142 s (decacf8)
and 2923 s (65c0e46). The model
bench, the longest run, starts with the other benches and sets the length of the specification check.
