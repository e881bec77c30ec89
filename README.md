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
Removing iref powers the IP down.

```
 iref ──► BIAS ──► static tail lines, vbb, vcas, vdb, vref, vlo_cm
                        │
 en ──────────────► steering dummies on the emitter node
 bank[3:0], vtune ──► OSC: npn13G2 pair, filtered tail, dual-resonance transformer tank
                        │ collectors: 20 + 60 GHz ──► BUFFER (CE npn13G2, CG sg13_lv, 60 GHz load)
                        │ bases: 20 GHz ──► divider tap                            │
                                                     DRIVER (npn13G2 pair, tail I0 + code*Iu)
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
bank lines, their trunks and the dummies' base line are drawn on both sides, so the en edge leaves
4 to 13 uV of differential start on the tank against the kick's 0.14 to 0.28 mV (Symmetric core,
design notes). `make layout` builds it under build/, runs Magic's extraction and folds equal fingers
into m, and every bench simulates that extracted core. The transformer and the tail inductor stay
lumped models outside the core, and the other blocks are not drawn.

![Oscillator core layout, 120 x 294 um](doc/osc_core_layout.png)

The picture is made by `python3 doc/plot_layout.py build/layout/osc_core.gds doc/osc_core_layout.png`.

## Results

Every figure below comes from the CI run of `signoff run signoff/kokako.toml` at commit 3e89885, with
the oscillator core simulated through the extraction of its layout and every other block from its
schematic netlist (signoff marks the rows "schematic" for that reason). chain and system run at the
bank and vtune that put the output on or just outside 58.32 GHz; chain_high and system_high run at
or just outside 62.64 GHz (benches/band_edges.toml, found on the extracted core). Where a row runs at
both bank ends, both values are given, bank 0 first.

| Row | Limit | tt | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| fundamental (GHz) | 16 to 24 | 22.09, 18.71 | 21.28, 17.92 | 22.99, 19.64 | startup, bank 0 and 15 |
| startup_time (ns) | at most 10 | 1.67, 2.40 | 1.46, 2.12 | 1.96, 2.75 | startup, slower kick polarity |
| tuning_low (GHz) | at most 58.32 | 55.06 | 52.90 | 57.60 | tune, extracted core |
| tuning_high (GHz) | at least 62.64 | 66.52 | 64.00 | 68.88 | tune, extracted core |
| code_overlap (MHz) | at least 0 | 747 | 460 | 849 | tune, extracted core |
| third_harmonic (%) | at least 25 | 31.38 | 29.89 | 27.93 | tune, extracted core |
| fundamental_rejection (dB) | at least 25 | 62.8 / 63.8 | 67.3 / 55.1 | 61.6 / 68.0 | chain / chain_high |
| hbt_vce (V) | at most 1.6 | 1.219 / 1.209 | 1.196 / 1.192 | 1.227 / 1.227 | chain / chain_high |
| power (mW) | at most 50, tt | 38.76 / 37.56 | | | chain / chain_high |
| lo_tripled_typical, lo_tripled | 2.99 to 3.01 | 3.0000 | 3.0000 | 3.0000 | system |
| calibrated_amplitude (mV) | 350 to 550 | 512.2 | 437.5 | 485.4 | system |
| calibrated_amplitude_mismatch (mV) | 350 to 550 | 445.5 to 519.5 (8 samples) | | | system |
| phase_noise, stretch (dBc/Hz, estimate) | at most -88 | -89.16 | -88.27 | -89.68 | phase_noise |
| model_agreement (dB, model against transistors) | at most 1 | 0.115 | 0.154 | 0.203 | model |
| calibration_bench (failures) | 0 | 0 | | | logic_bench (RTL with the model in Icarus) |
| calibration_reset (unknown outputs) | 0 | 0 | | | logic_reset (RTL and its Yosys netlist) |
| calibration_setup_slack, calibration_hold_slack (ns) | at least 0 | 0.0986, 0.0978 | | | flow (routed, worst of slow and fast) |
| calibration_route (violations) | 0 | 0 | | | flow |

The core's own configuration (signoff/osc_core.toml) holds the core as its only cell, with the
windings included as lumped models and the bias network, buffer and driver as the tune bench's
fixtures. In the same CI run it judged DRC (zero errors), LVS (match), the planted layout fault
(caught) and third_harmonic on the extracted layout, 31.38, 29.89 and 27.93%, and ended SIGNOFF PASS.

Project rows from the design review and the corners work:

| Row | Limit | tt | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| startup_kick (mV) | at least 0.1 | 0.227, 0.143 | 0.278, 0.159 | 0.245, 0.202 | startup, bank 0 and 15 |
| startup_tail (ns) | at most 0.3 | 0.143, 0.138 | 0.192, 0.185 | 0.118, 0.112 | startup, bank 0 and 15 |
| hbt_vce_least (V) | at least 0.4 | 0.597 | 0.628 | 0.546 | chain |
| ndrv_settled (mV) | at most 3 | 0.26 | 1.12 | 0.09 | system |
| bias_phase_margin (deg) | at least 45 | 84.0 | 83.8 | 89.5 | stability |
| quad_quiet (mV) | at most 5 | 3.0e-7 | 1.3e-7 | 2.7e-7 | quiet |
| fundamental_rejection_high_edge, hbt_vce_high_edge, power_high_edge | | in the table above | | | chain_high |
| lo_tripled_high_edge | 2.99 to 3.01 | 3.0000 | 2.9999 | 3.0000 | system_high |
| calibrated_amplitude_high_edge (mV) | 350 to 550 | 522.4 | 431.3 | 500.6 | system_high |
| gain_step_largest (dB) | at most 2.2 | 1.694 | 1.470 | 1.878 | gain_steps |
| gain_step_least (dB) | at least 0 | 0.350 | 0.215 | 0.540 | gain_steps |

The model bench writes the real-number model's parameters from its own block runs at each corner,
calibrates the model with cal_sar in Icarus and the transistors in the system deck, both at the lower
band edge, and compares the two calibrated amplitudes. In the CI run both chose code 6 at tt, 7 at
slow_cold and 4 at fast_hot, with 519.0 against 512.2 mV, 445.4 against 437.5 mV and 496.9 against
485.4 mV. gain_steps runs the core, buffer and driver alone and reads the quad amplitude at every code;
the planted fault that draws the driver's 4Iu unit at the size of the 2Iu unit makes the step from
code 3 to 4 negative, and was caught. The logic bench checks a calibration ending at each of the 8
codes, en dropped and rst_n asserted in a search, a comparator stuck high and low and one that changes
at every clock, en pulses shorter than the synchroniser, a disable and a re-enable, and the time from
en to done; the planted fault that decides each bit on the second clock of its trial was caught. The
flow takes cal_sar through the kit's stock OpenROAD flow at 500 MHz; with a 5% derate the slow corner
has 0.0986 ns of setup slack and 0.3129 ns of hold slack, and the fast corner 0.6372 and 0.0978 ns.

The startup bench runs the stated kick in both polarities in one deck. startup_kick is the kick's
own share of the start at the pair's 90% time (half the difference of the two runs' differential
collector voltages), and startup_tail is that 90% time, read on the steering dummies' current. The
en edge's part (half the sum) is 4 to 13 uV at every locked corner and bank end. With the kick
removed, startup_kick reads 0 mV and the oscillator starts 0.5 to 0.9 ns later (Symmetric core,
design notes).

The tune bench starts each run at the setting's settled state: the HBTs' temperatures, from their
thermal resistance and their dissipation in the oscillation, and the tail drain's mean. Its old start
read H3/H1 on an oscillation still drifting with the pair's temperatures and the tail line, which take
more than 10 ns, and gave 23.5% where a 25 ns run settles at 35.4% (Settled third harmonic, design
notes). The standby supply current of the oscillator alone (en low, startup bench) is 4.8 to 9.5 mA
with the bank code and corner. The buffer, driver and detector draw their currents in standby as
well, because every tail line is static.

At the crossings of the specification's ranges (outside CI, Crossed corners notes, on the mirrored
core), the calibration ends at 138 mV at ss_bcs_hot (slow transistors at 1.1 V and 105 C, best-case
passives), where code 7 gives only 136 mV at the quad, and third_harmonic falls to 19.3%. The other
four crossings calibrate to 471 to 498 mV.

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
set more than 1% off its own resonance. At bank 8 with vtune at VCC/2 (tt) the tank resonates at
20.355 and 60.564 GHz, a ratio of 2.976 (make tank on the extracted mirrored core, CI run at
3e89885).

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
| `make crossed-corners` | runs each block's shortest bench at the crossings of the specification's ranges, outside CI (Crossed corners notes) |
| `make flow` | takes cal_sar through the kit's stock OpenROAD flow at 500 MHz and times it at the slow and fast corners with a 5% derate, under build/flow |
| `make model-sweep` | runs the model bench's block runs at the locked and crossed corners, then the model with cal_sar at every bank code and both band edges, outside CI, and writes doc/model_sweep.md and the datasheet's curves |

Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending
with its reason, and the design is not signed off. The CI run at commit 3e89885 ended with
`SIGNOFF PASS kokako` and `SIGNOFF PASS osc_core`. signoff/pending still holds two rows of the
project's own, which signoff does not read: the crossed corners and the model bench's run time.

## Status

The whole circuit works at every locked corner and in the mismatch run, with cal_sar acting inside
ngspice and the oscillator core simulated through the extraction of its layout. The core is drawn
mirrored about its axis with zero DRC errors and an LVS match, and its own configuration is signed
off, with the planted layout fault caught. The bias network holds 26 MOS devices with static lines,
the oscillator starts from the stated 1 mV kick, and the untrimmed offsets add up to 14.3 mV at three
sigma (eight-sample runs at tt, design notes). The other blocks are not drawn. These parts stand in
signoff/pending, which CI prints, each with its reason:

- the crossed corners, whose misses are not mended yet: third_harmonic and the calibration at
  ss_bcs_hot, the 1% margin of the lowest frequency at ff_hot_low, and the pair's least Vce at three
  hot or low-supply crossings (Crossed corners notes). The model sweep (doc/model_sweep.md) shows the
  same calibration miss at ss_bcs_hot, 139.5 to 170.5 mV at every bank and vtune;
- the model bench's run time, 14.8 to 16.2 CPU minutes a run against the plan's 15.

The real-number model agrees with the transistors within 0.203 dB at the locked corners, cal_sar
passes its logic bench and reset test and routes at 500 MHz with positive slack, and all four planted
faults (two in circuits, one in the layout, one in the logic) are caught. doc/datasheet.md is the
datasheet, with its curves.

The review of the plan is in doc/design_review.rst, and each design failure met so far, with its
cause and fix, is in doc/design_notes.md.

## Run times

CPU times of one run each, from the CI run at commit 3e89885 on 8 cores, with the drawn core:

| Bench | Runs in CI | CPU per run (min) | Plan's budget per run (min) |
|---|---|---|---|
| system (28 ns at 0.4 ps, tt with 8 mismatch samples) | 11 | 3.6 to 4.3 | 12 |
| system_high | 3 | 4.4 to 4.7 | 12 |
| chain (11 ns) | 3 | 1.6 to 1.7 | 5 |
| chain_high | 3 | 1.8 to 2.2 | 5 |
| phase_noise (reference, injected and .noise runs) | 3 | 1.5 to 2.1 | 5 |
| tune (16 codes at both vtune ends, with the bias network, buffer, driver and quad) | 3, and 3 in the core's configuration | 3.6 to 4.3, and 3.7 to 4.3 | 8 |
| startup (two 4 ns transients, one for each kick polarity) | 6, and the planted fault's | 0.5 to 0.9 (elapsed) | 2 |
| model (block runs at both band edges, 48-point tuning table, the model in Icarus, the system deck) | 3 | 14.8 to 16.2 | 15 |
| gain_steps (the core, then the buffer and driver at 8 codes) | 3, and 3 for the planted fault | 1.4 to 1.5 | |
| logic_bench, logic_reset (Icarus), flow (stock OpenROAD flow, 2 threads) | 1 each | under 1 (flow tools 36 s) | 6 together |
| stability, quiet | 3 each | under 1 (6 s and 79 s for the three corners, signoff sim after the CI run at e06cfae) | 1 |

The specification check of signoff/kokako.toml took 1442 s of wall time and its three planted faults
162 s, the core's configuration took 264 s for its tune runs, 8 s for DRC and 8 s for its planted
layout fault, and CI as a whole took 1910 s (32 minutes) on 8 cores, against the aim of 30. The
model bench, the longest run, starts with the other benches and sets the length of the specification
check.
