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
| iref | input | Reference current of 0.1 mA into the pin. Every bias line is a copy of it. The IP has no power-down. With iref removed, the oscillator pair's base bias still draws current from VCC |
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
| iref | 0.1 mA from a source with 100 kohm to ground in the testbench, which takes 4.5 to 7.4 uA of it |
| clk | 500 MHz, driven through 50 ohm with 50 ps edges in the testbench |
| en, rst_n | CMOS levels through 50 ohm in the testbench. en may rise once rst_n is released and the bias lines have settled after VCC and iref appear |
| bank, vtune | Held static during the calibration. vtune is fed through 1 kohm in the testbench |
| Mixer quad load | Four sg13_lv nmos (W = 20 um, L = 0.13 um, 10 fingers), sources and drains at the mixer's 50 ohm ports, gates at vlo_cm |
| Divider load | An npn13G2 CML input pair with a 1 mA tail, AC-coupled to bp and bn |

The corners are tt (1.2 V, 27 C), slow_cold (ss, 1.1 V, -40 C, worst-case resistors, capacitors and
HBTs) and fast_hot (ff, 1.3 V, 105 C, best-case passives and HBTs). Six crossings of these ranges are
run outside CI (Crossed corners notes). At one of them, ss_wcs_hot, third_harmonic and the calibrated
amplitude fail (Limits and open items).

Every bias line is static, so the IP draws current whenever iref is present. With en low the
oscillator's tail current runs into two dummy HBTs on the pair's emitter node, and the oscillator
alone draws 4.82 to 14.90 mA, rising with the bank code (startup bench, CI run at c6a5baa, extracted
core). The buffer, driver and detector draw their line currents in standby as well. The standby
current of the whole IP has not been measured yet.

## Operation

### Start-up

While en is low the dummies' bases sit at VCC, one vbb drop above the pair's bases, and they carry the
oscillator's tail current. When en rises, three inverters pull the dummies' bases to 0 V and the
current moves into the pair. The dummies give up 90% of their current within 0.11 to 0.19 ns of en
(startup_tail), so the pair has gain while the stated 1 mV kick is still in the tank, which loses it
with a time constant of about 160 ps. The oscillator then reaches 90% of its amplitude within 1.56 to
2.00 ns of en at the locked corners and both bank ends (startup_time, CI run at c6a5baa). The core is
drawn mirrored about its axis, so the en edge itself leaves only 3 to 14 uV of differential start
against the kick's 0.17 to 0.21 mV at the locked corners (same run).

### Calibration

cal_sar synchronises en with two flops. gain is held at 0 and done low while en or rst_n is low, and a
new calibration starts on every rising en. After a wait of two clocks, cal_sar sets each gain bit in
turn from the top, waits three clocks, and clears the bit if the comparator reports the amplitude above
target on the third clock. The third clock is used because a unit's gate charge pulls ndrv down when the
bit is set, and ndrv must settle within 3 mV before the decision (ndrv_settled). The calibration ends
on the largest code whose amplitude is at or under the detector's threshold, and done rises 25.1 ns
into the system bench's record (t_done_ns, tt, CI run at c6a5baa). The calibrated amplitude holds at
the supply and temperature at which the calibration ran. After either moves, en must be raised again.

The target is the detector's threshold, set by vref against the replica. On a pure 60 GHz sine at the
quad it reads 504.4, 510.1 and 494.2 mV at tt, slow_cold and fast_hot (detector_threshold, threshold
bench, CI run at c6a5baa), and 489.1 to 520.2 mV at the crossings. On the real quad waveform it reads
higher: 509.1 to 531.7 mV at the locked corners in the model bench's block runs, and at fast_hot the
transistors kept a code of 522.3 mV (CI run at 94df0d2). That difference is open (signoff/pending). The
untrimmed offsets of the detector, the vref branch and the comparator add up to about 17.8 mV at three
sigma at the quad (eight-sample runs at tt, schematic).

### Tuning and the 20 GHz tap

The bank switches one cap_cmim unit on each winding for each bit, in the ratio that moves both
resonances together, and the pmos varactor across the secondary tunes within a code. The output
covers 54.73 to 66.13 GHz at tt with adjacent codes overlapping by at least 736 MHz (tune bench, CI run
at c6a5baa, extracted core). The tap at the bases carries the fundamental, and the LO at the quad is
exactly three times it (lo_tripled).

## Specification

Every figure below comes from the CI run of `signoff run signoff/kokako.toml` at commit c6a5baa unless
the row says otherwise. The worst figure is taken over the three locked corners, both bank ends where a
row runs at both, and the eight mismatch samples. For a row with a window it is the figure nearest
either end. signoff marks every row of this configuration "schematic", because each bench holds
undrawn blocks. In those benches the oscillator core is simulated through the extraction of its
layout and every other block from its schematic, which the View column gives as "extracted core".

| Row | Limit | Worst | Where | Bench | View |
|---|---|---|---|---|---|
| fundamental (GHz) | 16 to 24 | 22.84 | fast_hot, bank 0 | startup | extracted core |
| startup_time (ns) | at most 10 | 2.000 | fast_hot, bank 15 | startup | extracted core |
| tuning_low (GHz) | at most 58.32 | 57.22 | fast_hot | tune | extracted core |
| tuning_high (GHz) | at least 62.64 | 63.64 | slow_cold | tune | extracted core |
| code_overlap (MHz) | at least 0 | 458.4 | slow_cold | tune | extracted core |
| third_harmonic (%) | at least 25 | 30.33 | slow_cold | tune | extracted core, and the extracted layout alone in signoff/osc_core.toml |
| fundamental_rejection (dB) | at least 25 | 62.26 | fast_hot | chain | extracted core |
| hbt_vce (V) | at most 1.6 | 1.282 | slow_cold | chain | extracted core |
| power (mW) | at most 50, tt | 38.88 | tt | chain | extracted core |
| lo_tripled_typical | 2.99 to 3.01 | 3.0000 | tt | system | extracted core |
| lo_tripled | 2.99 to 3.01 | 2.9999 | fast_hot | system | extracted core |
| calibrated_amplitude (mV) | 350 to 550 | 523.6 | slow_cold | system | extracted core |
| calibrated_amplitude_mismatch (mV) | 350 to 550 | 510.1 | tt, sample 2 | system | extracted core |
| model_agreement (dB) | at most 1 | **1.777, not met** | fast_hot, lower band edge | model | model against extracted core |
| phase_noise (dBc/Hz), stretch, estimate | at most -88 | -90.43 | slow_cold | phase_noise | extracted core |
| calibration_bench (failures) | 0 | 0 | | logic_bench | RTL with the model in Icarus |
| calibration_reset (unknown outputs) | 0 | 0 | RTL and Yosys netlist | logic_reset | RTL and netlist in Icarus |
| calibration_setup_slack (ns) | at least 0 | 0.0986 | slow corner | flow | routed logic |
| calibration_hold_slack (ns) | at least 0 | 0.0978 | fast corner | flow | routed logic |
| calibration_route (violations) | 0 | 0 | | flow | routed logic |

At the lower band edge the model with cal_sar chose codes 3, 2 and 3 at tt, slow_cold and fast_hot and
the transistors 3, 3 and 4, so the calibrated amplitudes differed by 0.001, 0.706 and 1.777 dB. The row
misses at fast_hot and stands in signoff/pending. The flow's slack is the worst of the routed block
timed at the slow and fast Liberty corners with a 5% derate. The configuration ended SIGNOFF OPEN in
that run, with model_agreement the only failing row, and the planted faults in the tank, the driver's
tail and cal_sar caught.

The project's own rows, from the design review and the corners work:

| Row | Limit | Worst | Where | Bench | View |
|---|---|---|---|---|---|
| startup_tail (ns) | at most 0.3 | 0.193 | slow_cold, bank 0 | startup | extracted core |
| startup_kick (mV) | at least 0.1 | 0.166 | tt, bank 15 | startup | extracted core |
| hbt_vce_least (V) | at least 0.4 | 0.455 | fast_hot | chain | extracted core |
| ndrv_settled (mV) | at most 3 | 0.68 | tt | system | extracted core |
| fundamental_rejection_high_edge (dB) | at least 25 | 55.40 | slow_cold | chain_high | extracted core |
| hbt_vce_high_edge (V) | at most 1.6 | 1.202 | tt | chain_high | extracted core |
| power_high_edge (mW) | at most 50, tt | 34.59 | tt | chain_high | extracted core |
| lo_tripled_high_edge | 2.99 to 3.01 | 3.0000 | every corner | system_high | extracted core |
| calibrated_amplitude_high_edge (mV) | 350 to 550 | 500.4 | tt | system_high | extracted core |
| detector_threshold (mV) | 477 to 530 | 494.2 | fast_hot | threshold | schematic |
| bias_phase_margin (deg) | at least 45 | 74.73 | slow_cold | stability | schematic |
| quad_quiet (mV) | at most 5 | 3.5e-5 | slow_cold | quiet | extracted core |
| gain_step_largest (dB) | at most 2.2 | 1.832 | fast_hot | gain_steps | extracted core |
| gain_step_least (dB) | at least 0 | 0.437 | slow_cold | gain_steps | extracted core |

chain and system run at the bank and vtune that put the output on or just outside 58.32 GHz, and
chain_high and system_high at 62.64 GHz (benches/band_edges.toml). The calibrated amplitude and the
code chosen at each locked corner, from the same CI run:

| Run | Band edge | Code | Amplitude (mV) |
|---|---|---|---|
| tt | 58.32 GHz | 3 | 483.0 |
| slow_cold | 58.32 GHz | 3 | 523.6 |
| fast_hot | 58.32 GHz | 4 | 522.8 |
| tt | 62.64 GHz | 4 | 500.4 |
| slow_cold | 62.64 GHz | 7 | 491.3 |
| fast_hot | 62.64 GHz | 3 | 434.2 |
| tt, samples 1 to 8 | 58.32 GHz | | 454.8 to 510.1 |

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

The calibrated amplitude above comes from the system and system_high benches of the CI run at c6a5baa
(extracted core).

### Model curves and the model sweep

The next four curves come from the real-number model (model/lo_model.sv), not from the transistors. The
model bench's block runs write its parameters at each corner, from the extracted core and the other
blocks' schematics, at both band edges. model/curves_tb.sv then runs the model itself in Icarus on those
parameters, and cal_sar calibrates it at every bank code with vtune at 0 V and at VCC and at both
band-edge settings. All four come from one run: the block runs of `signoff sim benches/model_sweep.toml
model_params` at the eight corners at commit f6d4c6c, read by `benches/model_sweep.py --runs` at the
commit that added doc/model_sweep.md in its present form.

![Model tuning curves of the 16 codes at the locked corners](tuning_curves.png)

The model's tuning table holds each bank's fundamental at vtune of 0, a quarter of VCC and VCC, and the
model is linear between them, which gives the bend near 0.3 V. It covers 54.73 to 66.13 GHz at tt,
52.58 to 63.64 GHz at slow_cold and 57.22 to 68.59 GHz at fast_hot.

![Model amplitude at the quad against the gain code](gain_codes.png)

The amplitude against the gain code is taken at each corner's lower band-edge setting. Between the
band edges the model's third harmonic and each code's gain follow f_lo on a straight line between
their values at the two edges, and outside the band they hold the nearer edge's values.

![Model start-up envelope after en](startup_envelope.png)

The start-up envelope is the amplitude at the quad over its settled value, at gain code 0 with the
driver settled before en. It reaches 90% within 1.30 ns (ss_bcs_cold) to 2.35 ns (ff_wcs_hot) of en.

![Model calibrated amplitude at every sweep setting](model_calibration.png)

The sweep calibrated the model at 34 settings at each corner, and every run finished. At the band
edges:

| Corner | Lower edge: code, mV | Upper edge: code, mV | Every setting (mV) | Result |
|---|---|---|---|---|
| tt | 3, 482.9 | 4, 502.2 | 441.3 to 518.0 | in the window |
| slow_cold | 2, 482.7 | 7, 493.6 | 482.5 to 535.9 | in the window |
| fast_hot | 3, 426.1 | 3, 438.8 | 426.1 to 439.3 | in the window |
| ff_hot_low | 3, 442.0 | 3, 432.7 | 432.7 to 442.0 | in the window |
| ss_bcs_cold | 4, 545.2 | 2, 506.0 | 461.0 to 557.7 | **over 550 mV** at two settings |
| ss_bcs_hot | 7, 480.7 | 7, 368.0 | 368.0 to 480.7 | in the window |
| ff_wcs_cold | 3, 500.8 | 4, 467.7 | 421.7 to 501.7 | in the window |
| ff_wcs_hot | 3, 410.0 | 7, 444.7 | 410.0 to 500.6 | in the window |

At ss_bcs_cold the model ends at 551.2 mV (bank 15, vtune at VCC) and 557.7 mV (bank 12, vtune 0), just
over the window, while the transistors' system run there ended at 515.1 mV at the lower band edge
(Crossed corners notes). The model's threshold there is its block runs' reading on the real quad
waveform, 533.0 mV. At ss_bcs_hot code 7 is kept at every setting, and the upper edge gives 368.0 mV.
At the lower edge at the locked corners the model and the transistors chose the same code at tt and one
code apart at slow_cold and fast_hot (model_agreement, above). model_agreement itself is judged at the
lower band edge only.

## Headroom of the oscillator pair

The pair's bases sit one vbb drop below VCC, so its Vce at rest is that drop plus Vbe, and the
collector swing adds to it. The peak stays under the HBT's 1.6 V by a wide margin (1.282 V worst,
hbt_vce). At the bottom of the swing the pair could leave the range in which the npn13G2 model is
validated (Vce 0.4 to 2.0 V). The startup bench reads the pair's least Vce from en on, at both bank
ends:

| Corner | Bank 0 (V) | Bank 15 (V) | Run |
|---|---|---|---|
| tt | 0.569 | 0.559 | startup, CI run at c6a5baa |
| slow_cold | 0.625 | 0.632 | startup, CI run at c6a5baa |
| fast_hot | 0.488 | 0.487 | startup, CI run at c6a5baa |
| ff_hot_low | 0.441 | 0.446 | startup, crossings at f6d4c6c |
| ss_bcs_cold | 0.499 | 0.490 | startup, crossings at f6d4c6c |
| ss_bcs_hot | 0.480 | 0.528 | startup, crossings at f6d4c6c |
| ff_wcs_cold | 0.665 | 0.611 | startup, crossings at f6d4c6c |
| ff_wcs_hot | 0.598 | 0.613 | startup, crossings at f6d4c6c |
| ss_wcs_hot | 0.589 | 0.637 | startup, crossing at 968b8ae |

The pair stays inside the validated range at every corner and crossing at both bank ends. At the
band-edge settings with code 7 the least Vce of every HBT is 0.455 V or more at the locked corners
(hbt_vce_least, CI run at c6a5baa) and 0.426 V or more at the crossings (chain). Only bank 0 and 15
were run in the startup bench, so the codes between them are not measured.

## Changes from the 40 nm CMOS reference

The technique is that of the reference. The changes below follow from the npn13G2, the kit, and the
specification's supply and temperature ranges.

- **npn13G2 pair with a tail.** The reference runs a tail-less thin-oxide pair from 0.7 V. A bipolar
  pair without a tail would set its current by Vbe, exponentially in the supply and temperature. Our
  tail, an sg13_lv device copied from iref, holds the pair's current at 4.8 to 12.0 mA over the locked
  corners and bank ends (startup bench, CI run at c6a5baa), and it is what en steers at start-up. The tail is sized to stay saturated at 100 mV, so the pair fits 1.1 V at
  -40 C.
- **Base drive from the secondary at a gain near 0.4.** The reference's secondary drives the gates
  with a voltage gain of 2.2 at the fundamental (Section II.A). Bipolar bases need far less swing: 0.3 V
  differential switches the pair hard, and a larger swing forward-biases the base-collector junction
  at the collector's trough. We aim for 0.35 to 0.45 and budget 0.15 V single-ended at the bases. The
  primary on the collectors still carries the upper resonance, as in the reference.
- **Swing and supply held under the HBT's 1.6 V.** The reference lowers its supply to 0.7 V to spare its
  thin oxide. Here the bases sit a small vbb drop below VCC, so the rest Vce is that drop plus Vbe
  whatever the supply, and 0.40 V is budgeted for the collector's peak. The worst peak is 1.282 V
  (hbt_vce). The trough is the cost, and it stays above the model's 0.4 V (above).
- **Start-up amplitude calibration.** The reference has a fixed buffer chain. Over 1.1 to 1.3 V and
  -40 to 105 C the 60 GHz amplitude at a fixed gain moves far more than the 350 to 550 mV window allows
  (code 7 gave 136 to 944 mV over the crossings in an earlier cut, and gives 368 to 783 mV now at five
  of them and 188 mV at ss_wcs_hot, where the calibration fails), so the
  driver's tail has a 3-bit gain step and cal_sar picks the code at every enable.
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

- At the crossing ss_wcs_hot (ss, 1.1 V, 105 C, worst-case resistors, capacitors and HBTs) third_harmonic
  is 19.81% at worst and under 25% at every code, and the calibration ends at code 7 with 301.0 mV at the
  lower band edge and 192.7 mV at the upper, under 350 mV (make crossed-corners, runs at 968b8ae,
  extracted core). These misses are not mended.
- At ss_bcs_hot code 7 at the upper band edge gives 368.0 to 373.0 mV over three benches, on the 370 mV
  that the reach rule asks of a code 7 under the threshold.
- model_agreement is 1.777 dB at fast_hot, over 1 dB (CI runs at 94df0d2 and c6a5baa). It is measured
  at the lower band edge of the three locked corners only. Between the band edges the model's amplitude
  is a straight line in f_lo between the two edges' values.
- The model sweep ends ss_bcs_cold at 551.2 and 557.7 mV at two in-band settings (model only).
- The detector's threshold on the real quad waveform reads 501.8 to 534.9 mV over the locked corners and
  the first five crossings in the model bench's block runs, over 530 mV at three of them.
- The model bench takes 18.9 to 20.9 CPU minutes a run, over the plan's budget of 15 at every locked
  corner (CI run at c6a5baa; 14.9 to 16.2 at 0485250 and 27.3 to 30.1 at dbd9708). The tune bench took
  4.4 to 4.8 minutes there, within its 8, but 8.05 and 8.6 at tt and fast_hot in the CI run at decacf8.
- The standby current of the whole IP is not measured.
- The phase-noise estimate meets -88 dBc/Hz by 2.43 dB at slow_cold.
