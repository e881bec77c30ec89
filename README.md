# kokako-tripler

kokako-tripler is a 60 GHz LO generator and driver for an IEEE 802.11ad direct-conversion
transceiver on IHP SG13G2. An npn13G2 cross-coupled oscillator runs at 20 GHz in a transformer
tank with a second resonance near 60 GHz, so the collector current's own third harmonic builds a
strong 60 GHz voltage (Zong, Babaie and Staszewski, "A 60 GHz Frequency Generator Based on a 20 GHz
Oscillator and an Implicit Multiplier", Section II). A buffer tuned to 60 GHz extracts it, and a
driver with a 3-bit gain step delivers a calibrated swing to the mixer's switching quad. At enable a
successive-approximation calibration picks the gain code from a detector, a replica and a latched
comparator. The clean 20 GHz sinusoid at the oscillator's bases is the tap for the PLL divider.

```
 iref, en ──► BIAS ──► tail gates, vbb, vcas, vdb, vref, vlo_cm
                        │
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

RESULTS_TABLE

## Blocks

| Block | File | Ports |
|---|---|---|
| Transformer and inductor models (Q = 10) | spice/transformer.spice | p1 p2 pct s1 s2 sct; a b |
| Oscillator core | spice/osc_core.spice | cp cn bp bn vtune b0 b1 b2 b3 ntail emitter tail_drain vss |
| Oscillator with tank (wrapper) | spice/osc.spice | cp cn bp bn vtune b0 b1 b2 b3 ntail vbb vcc vss |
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
with its reason, and the design is not signed off.

## Run times

RUN_TIMES
