# kokako-tripler datasheet

kokako-tripler is a 60 GHz LO generator and driver for an IEEE 802.11ad direct-conversion transceiver
on IHP SG13G2. An npn13G2 cross-coupled oscillator runs near 20 GHz in a transformer tank whose second
resonance lies near three times the first, so the collector current's own third harmonic builds a
strong 60 GHz voltage on the collectors (Zong, Babaie and Staszewski, "A 60 GHz Frequency Generator
Based on a 20 GHz Oscillator and an Implicit Multiplier", Section II). An extraction buffer tuned to
60 GHz takes that harmonic, and a driver with a 3-bit gain step delivers it to the mixer's switching
quad. At enable a successive-approximation calibration (cal_sar) picks the gain code from an envelope
detector, a replica and a latched comparator. The bases carry a clean 20 GHz sinusoid, which is the
tap for the PLL divider.

The IP contains the bias network, the oscillator core with its tank, the extraction buffer, the driver,
the detector with its replica, the comparator and cal_sar. The oscillator core is drawn
(doc/osc_core_layout.png). The other blocks are schematics, and the transformers and the tail
inductor are lumped models with a Q of 10.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vcc | supply | The one supply, 1.1 to 1.3 V |
| vss | supply | Ground |
| iref | input | Reference current of 0.1 mA into the pin. Every bias line is a copy of it, and removing it powers the IP down |
| en | input | Oscillator enable and calibration start, active high |
| rst_n | input | Asynchronous reset of cal_sar, active low |
| clk | input | Calibration and comparator clock, 500 MHz |
| b0 to b3 | input | Bank code bank[3:0], static CMOS levels. A higher code lowers the frequency |
| vtune | input | Varactor tuning voltage, 0 V to VCC, from the PLL's loop filter. A higher vtune raises the frequency |
| lop, lon | output | 60 GHz differential LO to the gates of the mixer quad, common mode set by vlo_cm inside |
| bp, bn | output | 20 GHz differential tap at the oscillator's bases, to the PLL divider's input pair (AC-coupled) |
| done | output | High when the calibration has ended, low while en or rst_n is low |

Two nets pass between the analog blocks and cal_sar inside the IP: the comparator's decision dec (comp
of cal_sar, high when the amplitude is above target) and the gain code gain[2:0], which reaches the
driver's unit gates through kit buffers (sg13g2_buf_1). The whole-circuit wrapper (spice/lo_top.spice)
brings both out for the testbench.

## Operating conditions

| Condition | Value |
|---|---|
| Supply VCC | 1.1 to 1.3 V |
| Temperature | -40 to 105 C |
| iref | 0.1 mA |
| clk | 500 MHz, driven through 50 ohm with 50 ps edges in the testbench |
| en, rst_n | CMOS levels through 50 ohm in the testbench. en may rise at any time after rst_n is released |
| bank, vtune | Held static during the calibration. vtune is fed through 1 kohm in the testbench |
| Mixer quad load | Four sg13_lv nmos (W = 20 um, L = 0.13 um, 10 fingers), sources and drains at the mixer's 50 ohm ports, gates at vlo_cm |
| Divider load | An npn13G2 CML input pair with a 1 mA tail, AC-coupled to bp and bn |

The corners are tt (1.2 V, 27 C), slow_cold (ss, 1.1 V, -40 C, worst-case resistors, capacitors and
HBTs) and fast_hot (ff, 1.3 V, 105 C, best-case passives and HBTs). The crossings of these ranges are
run outside CI (doc/crossed_corners.md).

Every bias line is static, so the IP draws current whenever iref is present. With en low the
oscillator's tail current runs into two dummy HBTs on the pair's emitter node, and the oscillator
alone draws 4.83 to 9.53 mA, rising with the bank code (startup bench, CI run at 3e89885, extracted
core). The buffer, driver and detector draw their line currents in standby as well. The standby
current of the whole IP has not been measured yet.

## Operation

### Start-up

While en is low the dummies' bases sit at VCC, one vbb drop above the pair's bases, and they carry
the oscillator's tail current. When en rises, three inverters pull the dummies' bases to 0 V and the
current moves into the pair. The dummies give up 90% of their current within 0.11 to 0.19 ns of en
(startup_tail), so the pair has gain while the stated 1 mV kick is still in the tank, which loses it
with a time constant of about 160 ps. The oscillator then reaches 90% of its amplitude within 1.46 to
2.75 ns of en at the locked corners and both bank ends (startup_time, CI run at 3e89885). The core is
drawn mirrored about its axis, so the en edge itself leaves only 4 to 13 uV of differential start
against the kick's 0.14 to 0.28 mV.

### Calibration

cal_sar synchronises en with two flops. gain is held at 0 and done low while en or rst_n is low, and a
new calibration starts on every rising en. After a wait of two clocks, cal_sar sets each gain bit in
turn from the top, waits three clocks, and clears the bit if the comparator reports the amplitude above
target on the third clock. The third clock is used because a unit's gate charge pulls ndrv down when the
bit is set, and ndrv must settle within 3 mV before the decision (ndrv_settled). The calibration ends
on the largest code whose amplitude is at or under the detector's threshold, and done rises 24.6 ns
after en (system bench, tt, CI run at 3e89885).

The target is the detector's threshold, set by vref against the replica. It sits near 510 mV at the
locked corners (det_offset bench, schematic). The untrimmed offsets of the detector, the vref branch
and the comparator add up to 14.3 mV at three sigma at the quad (eight-sample runs at tt, schematic).

### Tuning and the 20 GHz tap

The bank switches one cap_cmim unit on each winding for each bit, in the ratio that moves both
resonances together, and the pmos varactor across the secondary tunes within a code. The output
covers 55.06 to 66.52 GHz at tt with adjacent codes overlapping by at least 746.5 MHz (tune bench, CI run
at 3e89885, extracted core). The tap at the bases carries the fundamental, and the LO at the quad is
exactly three times it (lo_tripled).

## Specification

Every figure below comes from the CI run of `signoff run signoff/kokako.toml` at commit 3e89885 unless
the row says otherwise. The worst figure is taken over the three locked corners, both bank ends where a
row runs at both, and the eight mismatch samples. For a row with a window it is the figure nearest
either end. signoff marks every row of this configuration "schematic", because each bench holds
undrawn blocks. In those benches the oscillator core is simulated through the extraction of its
layout and every other block from its schematic, which the View column gives as "extracted core".

| Row | Limit | Worst | Where | Bench | View |
|---|---|---|---|---|---|
| fundamental (GHz) | 16 to 24 | 22.99 | fast_hot, bank 0 | startup | extracted core |
| startup_time (ns) | at most 10 | 2.750 | fast_hot, bank 15 | startup | extracted core |
| tuning_low (GHz) | at most 58.32 | 57.60 | fast_hot | tune | extracted core |
| tuning_high (GHz) | at least 62.64 | 64.00 | slow_cold | tune | extracted core |
| code_overlap (MHz) | at least 0 | 460.1 | slow_cold | tune | extracted core |
| third_harmonic (%) | at least 25 | 27.93 | fast_hot | tune | extracted core, and the extracted layout alone in signoff/osc_core.toml (same figure) |
| fundamental_rejection (dB) | at least 25 | 61.58 | fast_hot | chain | extracted core |
| hbt_vce (V) | at most 1.6 | 1.227 | fast_hot | chain | extracted core |
| power (mW) | at most 50, tt | 38.76 | tt | chain | extracted core |
| lo_tripled_typical | 2.99 to 3.01 | 3.0000 | tt | system | extracted core |
| lo_tripled | 2.99 to 3.01 | 3.0000 | every corner (2.99996 to 3.00004) | system | extracted core |
| calibrated_amplitude (mV) | 350 to 550 | 512.2 | tt | system | extracted core |
| calibrated_amplitude_mismatch (mV) | 350 to 550 | 519.5 | tt, sample 2 | system | extracted core |
| model_agreement (dB) | at most 1 | 0.203 | fast_hot, lower band edge | model | model against extracted core |
| phase_noise (dBc/Hz), stretch, estimate | at most -88 | -88.27 | slow_cold | phase_noise | extracted core |
| calibration_bench (failures) | 0 | 0 | | logic_bench | RTL with the model in Icarus |
| calibration_reset (unknown outputs) | 0 | 0 | RTL and Yosys netlist | logic_reset | RTL and netlist in Icarus |
| calibration_setup_slack (ns) | at least 0 | 0.0986 | slow corner | flow | routed logic |
| calibration_hold_slack (ns) | at least 0 | 0.0978 | fast corner | flow | routed logic |
| calibration_route (violations) | 0 | 0 | | flow | routed logic |

At the lower band edge the model with cal_sar and the transistors with cal_sar chose the same code at
each corner (6 at tt, 7 at slow_cold, 4 at fast_hot), and their calibrated amplitudes differed by
0.115 dB at tt, 0.154 dB at slow_cold and 0.203 dB at fast_hot. The flow's slack is the worst of the
routed block timed at the slow and fast Liberty corners with a 5% derate. The configuration ended
SIGNOFF PASS in that run, with the planted faults in the tank, the driver's tail and cal_sar caught.

The project's own rows, from the design review and the corners work:

| Row | Limit | Worst | Where | Bench | View |
|---|---|---|---|---|---|
| startup_tail (ns) | at most 0.3 | 0.192 | slow_cold, bank 0 | startup | extracted core |
| startup_kick (mV) | at least 0.1 | 0.143 | tt, bank 15 | startup | extracted core |
| hbt_vce_least (V) | at least 0.4 | 0.546 | fast_hot | chain | extracted core |
| ndrv_settled (mV) | at most 3 | 1.12 | slow_cold | system | extracted core |
| fundamental_rejection_high_edge (dB) | at least 25 | 55.15 | slow_cold | chain_high | extracted core |
| hbt_vce_high_edge (V) | at most 1.6 | 1.227 | fast_hot | chain_high | extracted core |
| power_high_edge (mW) | at most 50, tt | 37.56 | tt | chain_high | extracted core |
| lo_tripled_high_edge | 2.99 to 3.01 | 2.9999 | slow_cold | system_high | extracted core |
| calibrated_amplitude_high_edge (mV) | 350 to 550 | 522.4 | tt | system_high | extracted core |
| bias_phase_margin (deg) | at least 45 | 83.77 | slow_cold | stability | schematic |
| quad_quiet (mV) | at most 5 | 3.0e-7 | tt | quiet | extracted core |
| gain_step_largest (dB) | at most 2.2 | 1.878 | fast_hot | gain_steps | extracted core |
| gain_step_least (dB) | at least 0 | 0.215 | slow_cold | gain_steps | extracted core |

chain and system run at the bank and vtune that put the output on or just outside 58.32 GHz, and
chain_high and system_high at 62.64 GHz (benches/band_edges.toml). The calibrated amplitude and the
code chosen at each locked corner, from the same CI run:

| Run | Band edge | Bank, vtune (V) | Code | Amplitude (mV) |
|---|---|---|---|---|
| tt | 58.32 GHz | 10, 0.2522 | 6 | 512.2 |
| slow_cold | 58.32 GHz | 6, 0.1200 | 7 | 437.5 |
| fast_hot | 58.32 GHz | 15, 0.3433 | 4 | 485.4 |
| tt | 62.64 GHz | 4, 0.4194 | 6 | 522.4 |
| slow_cold | 62.64 GHz | 1, 0.3414 | 7 | 431.3 |
| fast_hot | 62.64 GHz | 7, 0.2780 | 3 | 500.6 |
| tt, samples 1 to 8 | 58.32 GHz | 10, 0.2522 | 4 to 7 | 445.5 to 519.5 |

`python3 doc/plot_datasheet.py table build/signoff/kokako/spec/values.csv` prints each row's worst
figure from a run's values, so these tables can be refreshed from a new CI run.

### Phase-noise estimate

The phase-noise row is an estimate. ngspice has no periodic noise analysis, and its devices are silent
in transient. The phase_noise bench therefore finds the oscillator's impulse sensitivity by injecting
16 charge pulses into the collectors across a period, in transient, and reading the phase shift each
one leaves. It combines that sensitivity with the .noise densities of the circuit at its operating
point to give the phase noise at 1 MHz from the 60 GHz carrier. The row is a stretch row and gates
nothing.

## Curves

The curves are made by doc/plot_datasheet.py from the values that signoff leaves and from the model
sweep (doc/model_sweep.md). They are regenerated with:

```
python3 doc/plot_datasheet.py curves --values build/signoff/kokako/spec/values.csv \
    --model doc/model_curves.csv --sweep doc/model_sweep.csv
```

Every PNG also carries its generator and the first line of its input in its PNG Description text.

![Calibrated amplitude at every corner and mismatch sample](calibrated_amplitude.png)

The calibrated amplitude above comes from the system and system_high benches of the CI run at 3e89885
(extracted core).

### Model curves and the model sweep

The next four curves come from the real-number model (model/lo_model.sv), not from the transistors. The
model bench's block runs write its parameters at each corner, from the extracted core and the other
blocks' schematics, at both band edges. model/curves_tb.sv then runs the model itself in Icarus on those
parameters, and cal_sar calibrates it at every bank code with vtune at 0 V and at VCC and at both
band-edge settings. All four come from one run: the block runs of `signoff sim benches/model_sweep.toml
model_params` at the eight corners at commit 38909be, read by `benches/model_sweep.py --runs` at the
commit that added doc/model_sweep.md in its present form.

![Model tuning curves of the 16 codes at the locked corners](tuning_curves.png)

The model's tuning table holds each bank's fundamental at vtune of 0, a quarter of VCC and VCC, and the
model is linear between them, which gives the bend near 0.3 V. It covers 55.06 to 66.52 GHz at tt,
52.90 to 64.00 GHz at slow_cold and 57.60 to 68.88 GHz at fast_hot.

![Model amplitude at the quad against the gain code](gain_codes.png)

The amplitude against the gain code is taken at each corner's lower band-edge setting. Between the
band edges the model's third harmonic and each code's gain follow f_lo on a straight line between
their values at the two edges, and outside the band they hold the nearer edge's values.

![Model start-up envelope after en](startup_envelope.png)

The start-up envelope is the amplitude at the quad over its settled value, at gain code 0 with the
driver settled before en. It reaches 90% within 1.58 ns (ss_bcs_cold) to 3.45 ns (ss_bcs_hot) of en.

![Model calibrated amplitude at every sweep setting](model_calibration.png)

The sweep calibrated the model at 34 settings at each corner, and every run finished. At the band
edges:

| Corner | Lower edge: code, mV | Upper edge: code, mV | Every setting (mV) | Result |
|---|---|---|---|---|
| tt | 6, 519.0 | 5, 506.4 | 494.9 to 519.6 | in the window |
| slow_cold | 7, 445.4 | 7, 436.1 | 435.7 to 445.4 | in the window |
| fast_hot | 4, 496.9 | 3, 506.5 | 468.9 to 515.6 | in the window |
| ff_hot_low | 7, 479.5 | 5, 494.5 | 479.4 to 504.2 | in the window |
| ss_bcs_cold | 7, 494.6 | 7, 495.4 | 494.6 to 495.5 | in the window |
| ss_bcs_hot | 7, 139.5 | 7, 170.1 | 139.5 to 170.5 | **fails** at all 34 settings |
| ff_wcs_cold | 0, 383.1 | 1, 456.7 | 383.1 to 476.0 | in the window |
| ff_wcs_hot | 5, 482.6 | 3, 465.1 | 463.6 to 494.1 | in the window |

At ss_bcs_hot code 7 gives only 139.5 mV at the lower edge, near the transistors' 135.7 mV there
(Crossed corners notes). At ff_wcs_cold code 1 gives 477.0 mV at the lower edge, just above the
threshold, so the calibration stops at code 0, the lowest code there is. At the upper band edge the
model chose the transistors' code at slow_cold (7) and fast_hot (3) and one code lower at tt (5
against 6, 506.4 against 522.4 mV, 0.27 dB), against the system_high bench of the CI run at 3e89885.
model_agreement itself is judged at the lower band edge only.

The band-edge settings were found on the transistors, and the model's piecewise-linear table puts the
upper edge up to 266 MHz under 62.64 GHz at those settings (62.374 GHz at ff_wcs_hot) and the lower edge
up to 10 MHz over 58.32 GHz (58.330 GHz at ff_wcs_hot).

## Headroom of the oscillator pair

The pair's bases sit one vbb drop (52 to 154 mV) below VCC, so its Vce at rest is that drop plus Vbe,
and the collector swing adds to it. The peak stays under the HBT's 1.6 V by a wide margin (1.227 V
worst, hbt_vce). At the bottom of the swing the pair can leave the range in which the npn13G2 model
is validated (Vce 0.4 to 2.0 V). The startup bench reads the pair's least Vce from en on, at both bank
ends, and it falls under 0.4 V at these settings:

| Corner | Bank 0 (V) | Bank 15 (V) | Run |
|---|---|---|---|
| tt | 0.413 | 0.641 | startup, CI run at 3e89885 |
| slow_cold | 0.484 | 0.701 | startup, CI run at 3e89885 |
| fast_hot | **0.316** | 0.574 | startup, CI run at 3e89885 |
| ff_hot_low | **0.276** | 0.542 | startup, make crossed-corners (mirrored core) |
| ss_bcs_cold | **0.315** | 0.596 | startup, make crossed-corners (mirrored core) |
| ss_bcs_hot | **0.335** | 0.615 | startup, make crossed-corners (mirrored core) |
| ff_wcs_cold | 0.523 | 0.706 | startup, make crossed-corners (mirrored core) |
| ff_wcs_hot | 0.464 | 0.692 | startup, make crossed-corners (mirrored core) |

Bank 0 at fast_hot and at the hot or low-supply crossings puts the output near 69 GHz, above the
band, but a PLL can reach it while it searches the bank. Inside the band, at the band-edge settings
with code 7, the least Vce of every HBT is 0.546 V or more at the locked corners (hbt_vce_least, CI run
at 3e89885) and 0.463 V or more at the crossings (chain, make crossed-corners). Only bank 0 and 15 were
run in the startup bench, so the codes between them are not measured.

## Changes from the 40 nm CMOS reference

The technique is that of the reference. The changes below follow from the npn13G2, the kit, and the
specification's supply and temperature ranges.

- **npn13G2 pair with a tail.** The reference runs a tail-less thin-oxide pair from 0.7 V. A bipolar
  pair without a tail would set its current by Vbe, exponentially in the supply and temperature. Our
  tail, an sg13_lv device copied from iref, holds the pair's current at 4.9 to 7.5 mA over the locked
  corners and bank ends (startup bench, CI run at 3e89885), and it is what en steers at start-up. The tail is sized to stay saturated at 100 mV, so the pair fits 1.1 V at
  -40 C.
- **Base drive from the secondary at a gain near 0.4.** The reference's secondary drives the gates
  with a voltage gain of 2.2 at the fundamental (Section II.A). Bipolar bases need far less swing: 0.3 V
  differential switches the pair hard, and a larger swing forward-biases the base-collector junction
  at the collector's trough. We aim for 0.35 to 0.45 and budget 0.15 V single-ended at the bases. The
  primary on the collectors still carries the upper resonance, as in the reference.
- **Swing and supply held under the HBT's 1.6 V.** The reference lowers its supply to 0.7 V to spare its
  thin oxide. Here the bases sit a small vbb drop below VCC, so the rest Vce is that drop plus Vbe
  whatever the supply, and 0.40 V is budgeted for the collector's peak. The worst peak is 1.227 V
  (hbt_vce). The cost is the trough, where the pair can leave the model's validated range (above).
- **Start-up amplitude calibration.** The reference has a fixed buffer chain. Over 1.1 to 1.3 V and
  -40 to 105 C the 60 GHz amplitude at a fixed gain moves far more than the 350 to 550 mV window allows
  (code 7 gives 136 to 944 mV over the crossings), so the driver's tail has a 3-bit gain step and
  cal_sar picks the code at every enable.
- **Detector, replica and comparator.** The detector is a pair of npn13G2 emitter followers AC-coupled
  to the quad, and the replica is the same circuit with no signal, so the decision compares like
  parts. vref is made of rppd ratios and npn13G2 junctions fed by iref, with a delta-Vbe term that
  follows the detector's conversion loss, because a target made of iref and one resistor would move
  by 10% with the sheet resistance. The detector's outputs sit near 0.1 V at slow_cold, so the
  comparator is a StrongARM latch with a pmos input pair and two resistor-loaded preamplifier stages
  in weak inversion, followed by an SR latch.
- **Filtered tail.** The tail's drain is bypassed by 2 pF of cap_cmim and reaches the emitter node
  through a 150 pH inductor that resonates with the node near 40 GHz. Without it the tail's
  capacitance holds the emitter still, the current becomes in-phase pulses and the collector troughs
  saturate the pair. The reference has no tail and so no such node.
- **Steered tail current.** The tank loses the 1 mV kick in about 160 ps, while a tail gate line takes
  ns to charge. The tail therefore runs whenever iref is present, into two Nx = 10 dummy HBTs while en
  is low, and en moves it into the pair within 0.2 ns.
- **Static bias lines and a standby current.** Each bias line is a diode-connected tail copy under an
  nmos cascode, fed from iref, with one replica HBT setting every cascode gate. Switched lines kicked
  the shared gate lines at en and overshot for several ns. The lines now run while iref is present,
  which costs the standby current given above.
- **Capacitive coupling into the buffer.** The buffer's bases take the collectors' 60 GHz through 19 fF,
  with a 20 GHz trap (1 nH with 64 fF) across them. A resistive or inductive load at that node cost
  the collectors' third harmonic, because it loads the tank's upper resonance.
- **Cascoded buffer.** The buffer is a common-emitter npn13G2 pair with an sg13_lv common-gate cascode,
  AC-coupled so that each HBT collector takes its bias from VCC through a choke. A cascode in series
  under VCC left the HBT saturated at 1.1 V. The reference's buffer is a common-source stage.
- **Damped center taps.** 80 ohm in series with the center taps of the buffer's and the driver's
  secondaries damps a common-mode oscillation of the driver near 62 GHz.
- **Kit capacitors and lumped windings.** The banks are cap_cmim units with sg13_lv switches on both
  windings, and the varactor is an sg13_lv pmos in its n-well. The kit has no inductor model, so the
  transformers are lumped with a Q of 10 (the reference measured about 15 at 20 GHz).

## Limits and open items

- model_agreement is measured at the lower band edge of the three locked corners only. Between the
  band edges the model's amplitude is a straight line in f_lo between the two edges' values.
- The model sweep fails at ss_bcs_hot (139.5 to 170.5 mV at every setting).
- The model bench takes 14.8 to 16.2 CPU minutes a run, over the plan's budget of 15 at tt and
  fast_hot (signoff/pending).
- At the crossing ss_bcs_hot (ss, 1.1 V, 105 C, best-case passives, worst-case HBTs) code 7 gives only
  135.7 mV at the quad and the calibration ends at 138.3 mV, and third_harmonic falls to 19.34% (make
  crossed-corners, mirrored core). The lowest frequency at ff_hot_low is 0.79% under 58.32 GHz, short
  of the 1% margin that the design review asks. These misses are not mended.
- The pair leaves the model's validated Vce range at bank 0 at fast_hot and at three crossings
  (Headroom of the oscillator pair).
- The standby current of the whole IP is not measured.
- The phase-noise estimate meets -88 dBc/Hz by 0.27 dB at slow_cold.
