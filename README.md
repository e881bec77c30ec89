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

## Results

Every figure below comes from the CI run of `signoff run signoff/kokako.toml` at commit ff63026,
on the schematic netlists with estimated wire loads (nothing is drawn yet). chain and system run
at the bank and vtune that put the output on 58.32 GHz; chain_high and system_high run at
62.64 GHz. Where a row runs at both bank ends, the worse value is given.

| Row | Limit | tt | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| fundamental (GHz) | 16 to 24 | 18.79, 22.29 | 17.97, 21.44 | 19.69, 23.18 | startup, bank 15 and 0 |
| startup_time (ns) | at most 10 | 4.79 | 6.34 | 3.25 | startup |
| tuning_low (GHz) | at most 58.32 | 55.24 | 53.08 | 57.81 | tune |
| tuning_high (GHz) | at least 62.64 | 67.42 | 64.74 | 70.39 | tune |
| code_overlap (MHz) | at least 0 | 827 | 491 | 1147 | tune |
| third_harmonic (%) | at least 25 | 33.4 | 33.4 | 27.7 | tune |
| fundamental_rejection (dB) | at least 25 | 64.6 / 64.5 | 60.6 / 71.1 | 66.1 / 59.6 | chain / chain_high |
| hbt_vce (V) | at most 1.6 | 1.273 / 1.265 | 1.261 / 1.232 | 1.300 / 1.300 | chain / chain_high |
| power (mW) | at most 50, tt | 42.05 / 40.65 | | | chain / chain_high |
| lo_tripled_typical, lo_tripled | 2.99 to 3.01 | 3.0000 | 2.9999 | 3.0000 | system |
| calibrated_amplitude (mV) | 350 to 550 | 497.6 (code 5) | 510.4 (code 7) | 488.3 (code 6) | system |
| calibrated_amplitude_mismatch (mV) | 350 to 550 | 425.0 to 519.4 (8 samples) | | | system |
| phase_noise, stretch (dBc/Hz, estimate) | at most -88 | -88.48 | -87.88 | -89.17 | phase_noise |
| model_agreement and the logic rows | | not built | | | pending |

Project rows from the design review:

| Row | Limit | tt | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| startup_kick (mV) | at least 0.1 | 4.5e-4 | 2.6e-6 | 0.100 | startup, worse bank |
| hbt_vce_least (V) | at least 0.4 | -0.047 | -0.048 | -0.043 | chain |
| ndrv_settled (mV) | at most 3 | 0.17 | 1.45 | 0.48 | system |
| lo_tripled_high_edge | 2.99 to 3.01 | 3.0000 | 3.0000 | 3.0000 | system_high |
| calibrated_amplitude_high_edge (mV) | 350 to 550 | 498.4 (code 5) | 457.4 (code 7) | 485.2 (code 4) | system_high |

The phase-noise figure is an estimate: ngspice has no periodic noise analysis and its devices are
silent in transient, so the bench combines an impulse sensitivity found by charge injection in
transient with .noise densities at the operating point.

## Blocks

| Block | File | Ports |
|---|---|---|
| Transformer and inductor models (Q = 10) | spice/transformer.spice | p1 p2 pct s1 s2 sct; a b |
| Oscillator core | spice/osc_core.spice | cp cn bp bn vtune b0 b1 b2 b3 ntail en emitter tail_drain vcc vss |
| Oscillator with tank (wrapper) | spice/osc.spice | cp cn bp bn vtune b0 b1 b2 b3 ntail en vbb vct vcc vss |
| Bias network | spice/bias.spice | iref en ntail nbuf ndrv ndet vbb vcas vdb vref vlo_cm vcc vss |
| Extraction buffer | spice/buffer.spice | inp inn outp outn outct nbuf vcas vcc vss |
| Driver | spice/driver.spice | inp inn lop lon loct g0 g1 g2 ndrv vcc vss |
| Detector and replica | spice/detector.spice | lop lon vdb vref ndet detp detn vcc vss |
| Comparator | spice/comparator.spice | detp detn clk dec vcc vss |
| Calibration | rtl/cal_sar.sv | clk rst_n en comp gain[2:0] done |
| Whole IP (wrapper) | spice/lo_top.spice | iref en clk gain0 gain1 gain2 dec b0 b1 b2 b3 vtune lop lon bp bn vcc vss |

The bench loads are in benches/loads/: the sg13_lv mixer quad and the npn13G2 divider input pair.
tank/tank.py evaluates the tank equations of the reference and checks them against an ngspice AC
sweep of the same lumped tank (`make tank`).

## Use

The project needs ngspice 45, Icarus Verilog 13, Yosys with read_slang, Python 3 with NumPy and
pytest, the IHP SG13G2 0.3.0 kit under $PDK_ROOT, and `signoff`, the sign-off command of this
workplace, which runs the benches at the corners and judges every row. Two commands cover a fresh
machine:

| Command | What it does |
|---|---|
| `make sim-tt` | builds the calibration logic and runs the whole circuit at the typical corner, with the logic acting inside ngspice through d_cosim |
| `bash .ci/run` | what CI runs: builds everything from source, then `make test`, which runs the unit tests and `signoff run` on every configuration in signoff/, and prints the pending list |

Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending
with its reason, and the design is not signed off. The CI run at commit ff63026 ended with
`SIGNOFF OPEN kokako (not signed off)`.

## Status

The whole circuit works at every corner as first-cut transistors, with cal_sar acting inside
ngspice. Nothing is drawn yet. These parts stand in signoff/pending, which CI prints, each with its
reason:

- the real-number model and its agreement row, the logic's self-checking bench and reset test, the
  OpenROAD flow of cal_sar, and the planted faults in the model, the layout and the logic;
- the oscillator core's layout, so the tuning rows are judged on the schematic;
- two rows of the review's cases, startup_kick (the tails are too slow for the 1 mV kick) and
  hbt_vce_least (bias reference and sense HBTs, and the oscillator pair at fast_hot);
- the offset budget, the crossed corners, the stability of the bias loops, the datasheet, the
  length of the system run, and the phase-noise estimate at slow_cold (a stretch row).

The review of the plan is in doc/design_review.rst, and each design failure met so far, with its
cause and fix, is in doc/design_notes.md.

## Run times

CPU times of one ngspice run each, from the CI run at commit ff63026 on 8 cores (startup from the
design runs of `signoff sim ... startup`, whose CI logs do not record it):

| Bench | Runs in CI | CPU per run (min) | Plan's budget per run (min) |
|---|---|---|---|
| system (32 ns at 0.4 ps, tt with 8 mismatch samples) | 11 | 19.7 to 23.8 | 4 |
| system_high | 3 | 24.1 to 26.9 | |
| chain (15 ns) | 3 | 6.9 to 8.5 | 2 |
| chain_high | 3 | 9.6 to 10.4 | |
| phase_noise (reference, injected and .noise runs) | 3 | 7.2 to 7.8 | 2 |
| tune (16 codes at both vtune ends) | 3 | 3.4 to 3.5, and the tail bias run | 5 |
| startup (15 ns) | 6, and 6 more for the planted fault | 3.5 to 5.3 | 1 |

In all, CI spends about 450 CPU minutes against the plan's 145. The specification check took
4432 s of wall time, and CI as a whole took 5011 s (83.5 minutes) on 8 cores, over its 30-minute
aim and inside the 120-minute limit. A system run holds about 230 MOS devices and 37 HBTs. More
than half of the IP's MOS devices are in the bias network's start-up and mirror loops, so a
slimmer bias network is the first place to cut. The step is held at 0.4 ps because gear
integration at 0.8 ps shifts a 60 GHz resonance by 2.7% and damps it by 3.5% a period.
