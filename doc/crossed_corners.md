# Crossed corners

The locked corners pair slow transistors with worst-case passives at 1.1 V and -40 C, and fast ones with best-case
passives at 1.3 V and 105 C. We also ran each block's shortest bench at the crossings that the specification's
ranges allow, outside CI (`make crossed-corners`, configuration benches/crossed.toml). Every figure here comes from
the drawn oscillator core as mirrored about its axis, simulated through its extraction, with the other blocks from
their schematics, except where a section says otherwise.

The circuits, decks and layout have not changed since these runs on the mirrored core, so the crossings were
not rerun for the real-number model, the logic benches and the flow, which came later. The model's own
block runs were run at every crossing for the model sweep, and its calibrations there are in the Model
sweep record (doc/model_sweep.md): the model too ends at code 7 with 139.5 to 170.5 mV at ss_bcs_hot.

| Crossing | Transistors | Supply | Temperature | Resistors and capacitors | HBT |
|---|---|---|---|---|---|
| ff_hot_low | ff | 1.1 V | 105 C | bcs | bcs |
| ss_bcs_cold | ss | 1.1 V | -40 C | bcs | wcs |
| ss_bcs_hot | ss | 1.1 V | 105 C | bcs | wcs |
| ff_wcs_cold | ff | 1.3 V | -40 C | wcs | bcs |
| ff_wcs_hot | ff | 1.3 V | 105 C | wcs | bcs |

## Bias network

The least phase margin of the line masters (stability bench) stays far above the 45 degrees of the project's row.

| Crossing | Least phase margin (deg) | Set by |
|---|---|---|
| ff_hot_low | 84.8 | ndrv master |
| ss_bcs_cold | 83.8 | ndrv master |
| ss_bcs_hot | 84.2 | ndrv master |
| ff_wcs_cold | 83.8 | ndrv master |
| ff_wcs_hot | 89.6 | ndrv master |

## Calibration target

The detector and the vref branch were driven with a fixed 60 GHz swing at the quad (det_offset deck), and the
threshold was estimated from the detector's output difference with the conversion slope fitted at tt (0.305 mV a mV).
The slope moves with the corner, so these thresholds are estimates.

| Crossing | vdb - vref (mV) | Threshold estimate (mV) |
|---|---|---|
| ff_hot_low | 116.0 | 500 |
| ss_bcs_cold | 129.6 | 530 |
| ss_bcs_hot | 121.0 | 554 |
| ff_wcs_cold | 129.7 | 469 |
| ff_wcs_hot | 118.9 | 490 |

The target moves from 469 to 554 mV at the crossings, against 507 to 510 mV at the locked corners. At ss_bcs_hot
the estimate lies 4 mV above the 550 mV limit of calibrated_amplitude, so a gain code that gives between 500 and
554 mV there could be kept. The delta-Vbe term of vref follows the detector's loss with temperature, but the
resistor corner against the HBTs' moves the target by about 10%, as R5 of the design review feared.

## Oscillator start-up

Startup bench at both bank ends, each run with the kick in both polarities (`signoff sim benches/crossed.toml
startup`). The pair's 90% time is read on the dummies' current, and the kick's share is half the difference of
the two polarities' collector waveforms at that moment.

| Crossing | Fundamental (GHz), bank 0 / 15 | t90 (ns) | Pair at 90% (ns) | Kick's share (mV) | en edge's part (mV) | Pair's least Vce (V) | Standby (mA) |
|---|---|---|---|---|---|---|---|
| ff_hot_low | 23.00 / 19.66 | 1.70 / 2.44 | 0.139 / 0.133 | 0.272 / 0.169 | 0.0049 / 0.0081 | **0.276** / 0.542 | 5.6 / 8.6 |
| ss_bcs_cold | 22.99 / 19.59 | 1.26 / 1.58 | 0.192 / 0.184 | 0.390 / 0.262 | 0.0038 / 0.0061 | **0.315** / 0.596 | 4.8 / 7.5 |
| ss_bcs_hot | 22.77 / 19.43 | 2.15 / 3.45 | 0.194 / 0.185 | 0.226 / 0.124 | 0.0023 / 0.0029 | **0.335** / 0.615 | 5.3 / 8.1 |
| ff_wcs_cold | 21.41 / 18.00 | 1.49 / 2.11 | 0.112 / 0.107 | 0.303 / 0.321 | 0.0135 / 0.0164 | 0.523 / 0.706 | 5.5 / 8.5 |
| ff_wcs_hot | 21.30 / 17.88 | 2.30 / 3.58 | 0.117 / 0.112 | 0.205 / 0.259 | 0.0058 / 0.0117 | 0.464 / 0.692 | 6.1 / 9.5 |

- The oscillator starts at the fundamental from the kick within 3.6 ns at every crossing. The dummies give
  up 90% of their current within 0.20 ns of en, inside the 0.3 ns of startup_tail, and the kick's share is
  at least 0.124 mV, 10 to 100 times the en edge's part.
- At ss_bcs_hot the pair's own current rises slowly after en (3.0 mA at 0.2 ns and 3.7 mA at 0.6 ns on the
  first drawing), but the dummies' current shows that the steering itself is done by 0.194 ns. What sets
  the rest of the pair's rise was not investigated.
- The pair's least Vce (startup bench, from en on) falls under the npn13G2 model's 0.4 V at bank 0 at
  ff_hot_low, ss_bcs_cold and ss_bcs_hot, all at 1.1 V. On the schematic core ss_bcs_cold kept 0.408 V.

## Tuning and third harmonic

Tune bench with the settled start on the extracted core (edges bench of benches/crossed.toml, which
also finds each crossing's band-edge settings), the core loaded by the buffer, the driver and the
quad, with the bias network. The first drawing, before it was mirrored, gave the figures in brackets.

| Crossing | tuning_low (GHz) | tuning_high (GHz) | code_overlap (MHz) | third_harmonic (%) |
|---|---|---|---|---|
| ff_hot_low | 57.86 (57.78) | 69.10 (68.95) | 756 (753) | 27.00 (27.71) |
| ss_bcs_cold | 57.65 (57.57) | 69.15 (68.99) | 762 (759) | 28.38 (29.11) |
| ss_bcs_hot | 57.52 (57.44) | 68.56 (68.41) | 718 (716) | **19.34** (19.75) |
| ff_wcs_cold | 52.87 (52.81) | 64.48 (64.35) | 761 (759) | 38.54 (38.62) |
| ff_wcs_hot | 52.92 (52.86) | 63.96 (63.84) | 556 (555) | 26.28 (26.25) |

- The band is covered at every crossing, with adjacent codes overlapping. The lowest frequency at
  ff_hot_low is 0.79% under 58.32 GHz, short of the 1% margin that R1 of the design review asks.
- H3/H1 at the collectors misses 25% at ss_bcs_hot, where slow transistors load the collectors more
  while best-case cmim shrinks the secondary, so the upper resonance falls below three times the
  fundamental at the top of the band. On the schematic it was worst at bank 0 with vtune at VCC
  (21.6% at vtune 0, 19.0% at VCC) and about 25% from bank 8 up. The locked corners keep 27.93% or
  more on the extracted core (make band-edges on the mirrored core).
- ff_wcs_hot keeps 26.28%, 1.28 points over the limit.
- The mirrored drawing adds about 5 fF to bn, and the windings' Q is now set at their built
  resonances, which moved each row by less than 0.8 points of H3/H1 and 0.3% in frequency.

## Quiet common mode

The quad stays quiet with the oscillator's en low and the chain biased, at 0.0003 mV or less after the
kicks at every crossing (quiet bench).

## Chain and calibration

chain and chain_high (11 ns record, gain code 7) and system (the calibration at the lower band edge)
at each crossing's band-edge settings (`signoff sim benches/crossed.toml chain chain_high system`).
The system run at ss_bcs_hot stopped on its record, where ngspice had printed one time eighteen times
after a breakpoint. The record reader now keeps the last row of such a time, and the figures of that
run were read again from its record.

| Crossing | LO at code 7 (mV), low / high edge | Rejection (dB) | Peak Vce (V) | Least Vce (V) | Power (mW) | Calibrated (mV) | Code |
|---|---|---|---|---|---|---|---|
| ff_hot_low | 467.6 / 531.8 | 67.6 / 77.4 | 1.103 / 1.119 | 0.463 | 37.5 / 36.3 | 470.6 | 7 |
| ss_bcs_cold | 488.6 / 491.8 | 56.9 / 67.6 | 1.223 / 1.222 | 0.538 | 33.2 / 31.8 | 478.5 | 7 |
| ss_bcs_hot | **135.7 / 169.0** | 60.5 / 60.7 | 1.047 / 1.061 | 0.524 | 34.5 / 33.1 | **138.3** | 7 |
| ff_wcs_cold | 943.5 / 871.0 | 64.5 / 72.3 | 1.439 / 1.415 | 0.516 | 43.1 / 41.9 | 471.8 | 1 |
| ff_wcs_hot | 512.8 / 572.0 | 69.4 / 58.2 | 1.182 / 1.195 | 0.485 | 45.8 / 44.7 | 498.4 | 6 |

- The calibration ends inside 350 to 550 mV at four crossings, at 470.6 to 498.4 mV. At ff_hot_low and
  ss_bcs_cold code 7 itself stays under the detector's threshold estimate (500 and 530 mV), so every
  bit is kept and the result is code 7's amplitude.
- At ss_bcs_hot code 7 gives only 135.7 mV, so the calibration keeps every bit and ends at 138.3 mV,
  far under 350 mV (182.1 mV on the schematic core). The collectors' 60 GHz component and the buffer
  and driver's gain both fall there (schematic runs: 124 against 218 mV at ss_bcs_cold, and a gain of
  1.45 against 2.47). Not mended.
- The rejection, peak and least Vce and power rows hold at every crossing.

## Not run

system_high was not run at the crossings.
