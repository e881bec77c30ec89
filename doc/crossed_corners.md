# Crossed corners

The locked corners pair slow transistors with worst-case passives at 1.1 V and -40 C, and fast ones with best-case
passives at 1.3 V and 105 C. We also ran each block's shortest bench at the crossings that the specification's
ranges allow, outside CI (`make crossed-corners`, configuration benches/crossed.toml). The tuning rows come from the
drawn oscillator core, simulated through its extraction. Every other figure here is from the schematic core, before it
was drawn.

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

Startup bench at both bank ends. The pair's 90% time and the kick left at it are the figures of startup_kick.

| Crossing | Fundamental (GHz), bank 0 / 15 | t90 (ns) | Pair at 90% (ns) | Kick left (mV) | Pair's least Vce (V) | Standby (mA) |
|---|---|---|---|---|---|---|
| ff_hot_low | 23.13 / 19.64 | 1.60 / 2.09 | 0.10 / 0.10 | 0.32 / 0.26 | **0.329** / 0.473 | 5.4 / 8.4 |
| ss_bcs_cold | 23.10 / 19.58 | 1.17 / 1.43 | 0.12 / 0.12 | 0.32 / 0.26 | 0.408 / 0.538 | 4.6 / 7.3 |
| ss_bcs_hot | 22.92 / 19.50 | 1.96 / 2.82 | 1.43 / 2.26 | 228 / 228 | **0.387** / 0.543 | 5.1 / 7.9 |
| ff_wcs_cold | 21.41 / 17.93 | 1.45 / 1.90 | 0.08 / 0.08 | 0.57 / 0.40 | 0.559 / 0.655 | 5.3 / 8.4 |
| ff_wcs_hot | 21.32 / 17.90 | 2.16 / 3.07 | 0.08 / 0.08 | 0.40 / 0.38 | 0.483 / 0.615 | 6.0 / 9.4 |

- The oscillator starts at the fundamental within 3.1 ns at every crossing, and its pair's current
  reaches 90% within 0.12 ns at four of them.
- At ss_bcs_hot the pair carries 3 mA 0.2 ns after en and 3.7 mA at 0.6 ns, when the collectors still
  hold 0.5 to 2 mV of the kick, but the 90% mark is taken from the pair's mean current over the last
  ns, which the oscillation itself raises. The mark then falls after the oscillation has grown, and
  the kick figure reads 228 mV of oscillation. The start-up does grow from the kick there, but the two
  figures do not show it.
- The pair's least Vce (startup bench, from en on) falls under the npn13G2 model's 0.4 V at bank 0 at
  ff_hot_low (0.329 V) and ss_bcs_hot (0.387 V). Both are hot at 1.1 V, where the vbb drop, which grows
  with VCC less Vbe, is smaller than at fast_hot while Vbe is just as low.

## Tuning and third harmonic

Tune bench with the settled start on the extracted core (edges bench of benches/crossed.toml, which
also finds each crossing's band-edge settings), the core loaded by the buffer, the driver and the
quad, with the bias network. The schematic core, before it was drawn, gave the figures in brackets.

| Crossing | tuning_low (GHz) | tuning_high (GHz) | code_overlap (MHz) | third_harmonic (%) |
|---|---|---|---|---|
| ff_hot_low | 57.78 (57.75) | 68.95 (69.54) | 753 (772) | 27.71 (26.95) |
| ss_bcs_cold | 57.57 (57.57) | 68.99 (69.51) | 759 (800) | 29.11 (26.13) |
| ss_bcs_hot | 57.44 (57.44) | 68.41 (69.05) | 716 (738) | **19.75** (19.00) |
| ff_wcs_cold | 52.81 (52.60) | 64.35 (64.45) | 759 (797) | 38.62 (40.54) |
| ff_wcs_hot | 52.86 (52.66) | 63.84 (63.98) | 555 (578) | 26.25 (29.40) |

- The band is covered at every crossing, with adjacent codes overlapping. The lowest frequency at
  ff_hot_low is 0.92% under 58.32 GHz, just short of the 1% margin that R1 of the design review asks.
- H3/H1 at the collectors misses 25% at ss_bcs_hot, where slow transistors load the collectors more
  while best-case cmim shrinks the secondary, so the upper resonance falls below three times the
  fundamental at the top of the band. On the schematic it was worst at bank 0 with vtune at VCC
  (21.6% at vtune 0, 19.0% at VCC) and about 25% from bank 8 up. The locked corners keep 28.58% or
  more on the extracted core.
- ff_wcs_hot keeps 26.25%, 1.25 points over the limit.
- The first schematic reading of this table, with the tune bench's old start, gave 13.9% at
  ss_bcs_hot and 16.3% at ff_wcs_hot. That start had not settled (Settled third harmonic, design
  notes).

## Quiet common mode

The quad stays quiet with the oscillator's en low and the chain biased, at 0.0003 mV or less after the
kicks at every crossing (quiet bench).

## Chain and calibration

chain and chain_high (9 ns record, gain code 7) and system (the calibration at the lower band edge)
at each crossing's band-edge settings, on the schematic core before it was drawn. They have not been
run with the drawn core or with the band-edge settings that its tune bench found.

| Crossing | LO at code 7 (mV), low / high edge | Rejection (dB) | Peak Vce (V) | Least Vce (V) | Power (mW) | Calibrated (mV) | Code |
|---|---|---|---|---|---|---|---|
| ff_hot_low | 559.0 / 570.9 | 79.0 / 68.7 | 1.144 / 1.135 | 0.476 | 37.6 / 36.2 | 488.7 | 5 |
| ss_bcs_cold | 538.8 / 513.5 | 61.2 / 65.4 | 1.251 / 1.234 | 0.549 | 33.1 / 31.8 | 525.2 | 7 |
| ss_bcs_hot | **180.0 / 188.7** | 62.5 / 60.5 | 1.091 / 1.091 | 0.536 | 34.4 / 33.0 | **182.1** | 7 |
| ff_wcs_cold | 951.2 / 871.1 | 61.3 / 65.2 | 1.444 / 1.415 | 0.510 | 42.6 / 41.6 | 474.2 | 1 |
| ff_wcs_hot | 567.3 / 567.1 | 68.3 / 59.3 | 1.207 / 1.193 | 0.521 | 45.6 / 44.4 | 486.2 | 4 |

- The calibration ends inside 350 to 550 mV at four crossings, at most 525 mV (ss_bcs_cold, whose
  target estimate above was 530 mV). At ss_bcs_hot, whose estimate was 554 mV, no code reaches the
  target, so that estimate is not tested by a calibration.
- At ss_bcs_hot code 7 gives only 180 mV, so the calibration keeps every bit and ends at 182 mV,
  far under 350 mV. Both halves of the chain lose: the collectors' 60 GHz component is 124 mV there
  against 218 mV at ss_bcs_cold (H3/H1 25.2% against 40.1%), and the buffer and driver turn it into
  1.45 times as much at the quad against 2.47 times (chain bench, bank 15, vtune 0.39 V). The same
  slow HBTs keep a gain of 2.47 when cold, and hot HBTs of the fast corner keep 2.81 (ff_hot_low), so
  we suspect the 60 GHz loads are detuned by slow HBTs at 105 C against best-case cmim. No AC run
  has shown it yet, and it is not mended.
- The rejection, peak and least Vce and power rows hold at every crossing.

## Not run

system_high was not run at the crossings. The chain, chain_high and system benches were not run
with the drawn core. The startup figures above come from the startup bench
before the tune bench's start was changed, which the startup bench does not use.
