# Crossed corners

The locked corners pair slow transistors with worst-case passives at 1.1 V and -40 C, and fast ones with best-case
passives at 1.3 V and 105 C. We also run the benches at the crossings that the specification's ranges allow,
outside CI (`make crossed-corners`, configuration benches/crossed.toml). Every figure here comes from the drawn
oscillator core simulated through its extraction, with the other blocks from their schematics, at commit
f6d4c6c: the tank retuned for 105 C, the driver's smaller tail with weighted units, and the detector's divider of
like parts (design notes). The edges, startup, stability, quiet, threshold, chain, chain_high, system and
system_high benches ran at the first five crossings. gain_steps and the model's block runs ran at the locked
corners and those five crossings.

ss_wcs_hot is the slow corner's process and passives at the hot, low-supply end of the ranges. The same nine
benches ran there at commit 968b8ae, whose circuit is that of f6d4c6c. It fails two rows of the specification:
third_harmonic is 19.81% at worst, under 25% at every code, and the calibration ends at code 7 with 301.0 and
192.7 mV at the band edges, under 350 mV. Neither miss is mended (signoff/pending).

None of the crossings was run again on the core with the tail's added substrate ties (15f804c). The ties add no
device; in the extraction the tail's drain and ntail gain 4 and 6 fF to vss. At the locked corners the CI run at
c6a5baa moved fundamental_rejection by up to 0.4 dB, the phase-noise estimate by up to 0.05 dB and the mismatch
samples' amplitudes, and other figures by at most 0.1 mV or 0.001 dB (README, Results).

| Crossing | Transistors | Supply | Temperature | Resistors and capacitors | HBT |
|---|---|---|---|---|---|
| ff_hot_low | ff | 1.1 V | 105 C | bcs | bcs |
| ss_bcs_cold | ss | 1.1 V | -40 C | bcs | wcs |
| ss_bcs_hot | ss | 1.1 V | 105 C | bcs | wcs |
| ff_wcs_cold | ff | 1.3 V | -40 C | wcs | bcs |
| ff_wcs_hot | ff | 1.3 V | 105 C | wcs | bcs |
| ss_wcs_hot | ss | 1.1 V | 105 C | wcs | wcs |

## Calibration

system and system_high run the whole circuit with the calibration acting, at each crossing's band-edge
settings (benches/band_edges.toml). chain and chain_high hold code 7 for 11 ns.

| Crossing | Calibrated (mV), low / high edge | Code, low / high | Code 7 in chain (mV), low / high | Rejection (dB), low / high | Peak Vce (V) | Least Vce (V) | Power (mW), low / high |
|---|---|---|---|---|---|---|---|
| ff_hot_low | 440.2 / 428.9 | 3 / 3 | 696.9 / 650.2 | 61.7 / 68.6 | 1.156 | 0.426 | 39.4 / 35.1 |
| ss_bcs_cold | 515.1 / 537.0 | 4 / 3 | 677.3 / 739.5 | 59.3 / 71.1 | 1.290 | 0.449 | 34.8 / 31.2 |
| ss_bcs_hot | 477.7 / 373.0 | 7 / 7 | 474.8 / 359.7 | 70.3 / 77.4 | 1.134 | 0.511 | 35.3 / 31.4 |
| ff_wcs_cold | 503.4 / 461.1 | 3 / 4 | 777.9 / 589.8 | 67.7 / 54.8 | 1.308 | 0.524 | 41.0 / 36.8 |
| ff_wcs_hot | 507.9 / 439.8 | 4 / 7 | 651.6 / 433.1 | 67.6 / 59.0 | 1.183 | 0.498 | 43.5 / 39.3 |
| ss_wcs_hot | **301.0 / 192.7** | 7 / 7 | 279.9 / 188.3 | 81.9 / 56.5 | 1.034 | 0.517 | 30.7 / 27.6 |

- The calibration ends inside 350 to 550 mV at both band edges at the first five crossings, at 373.0 to
  537.0 mV. On the mirrored core before the mend, ss_bcs_hot ended at 138.3 mV.
- At ss_wcs_hot it keeps every bit and ends at 301.0 mV at the lower edge and 192.7 mV at the upper edge,
  under 350 mV. Code 7 gives 279.9 and 188.3 mV in chain and chain_high. The cause is the oscillator's
  drive (Slow and hot with worst-case passives, design notes).
- At ss_bcs_hot the upper edge keeps every bit, and code 7 gives 373.0 mV in the system_high run, 3 mV over
  the 370 mV that the reach rule asks of a code 7 under the threshold. The chain_high run, whose record ends
  11 ns after en, reads 359.7 mV at code 7, while the system record is read after the calibration, about
  25 ns after en. We did not look into the difference.
- ff_wcs_hot ends at code 7 at the upper edge with 439.8 mV, under its threshold of 491.6 mV.
- Peak Vce stays at 1.308 V or less and the least Vce at 0.426 V or more at every crossing.

## Amplitude at codes 0 and 7

The model bench's block runs (model_params of benches/model_sweep.toml) drive the buffer and driver from the
core's settled collector waveform at each band edge and read the quad amplitude at every code. At the lower edge
they are the gain_steps bench's figures. They also sweep the real quad waveform through the detector's threshold
at 22.5 mV/ns, which reads higher than the threshold bench's pure sine at 11 mV/ns (Calibration target, below).

| Corner | Code 0 (mV), low / high edge | Code 7 (mV), low / high edge | Threshold, threshold bench (mV) | Threshold on the quad waveform, model bench (mV) |
|---|---|---|---|---|
| tt | 296.6 / 274.0 | 747.5 / 613.2 | 504.4 | 523.3 |
| slow_cold | 334.7 / 264.7 | 773.5 / 493.1 | 510.1 | 531.7 |
| fast_hot | 252.7 / 267.3 | 688.0 / 691.5 | 494.2 | 509.1 |
| ff_hot_low | 266.1 / 266.1 | 698.1 / 662.2 | 490.8 | 505.0 |
| ss_bcs_cold | 249.7 / 366.1 | 717.9 / 771.1 | 516.2 | 533.0 |
| ss_bcs_hot | 171.1 / 205.9 | 480.7 / 368.0 | 520.2 | 534.9 |
| ff_wcs_cold | 307.0 / 239.8 | 782.9 / 599.6 | 489.1 | 504.8 |
| ff_wcs_hot | 240.0 / 182.9 | 667.6 / 444.6 | 491.6 | 501.8 |

- Code 0 stays under the threshold everywhere, at 366.1 mV at most (ss_bcs_cold, upper edge).
- Code 7 exceeds the threshold at every corner and edge except three, where it is kept and its own amplitude
  counts: slow_cold at the upper edge (493.2 mV), ff_wcs_hot at the upper edge (444.6 mV) and ss_bcs_hot at both
  (480.7 and 368.0 mV). ss_bcs_hot's upper edge reads 368.0 mV here, 373.0 mV in system_high and 359.7 mV in
  chain_high, so it sits on the 370 mV of the reach rule.
- The span from code 0 to code 7 is 7.3 to 9.2 dB at the lower edge, and every step is at most 1.90 dB
  (gain_steps).
- The locked corners' figures here come from the same block runs, outside CI. They were not run at
  ss_wcs_hot.

## Calibration target

The threshold bench (benches/threshold.py) drives the bias network's vref, the detector and the comparator
from a pure 60 GHz swing at the quad, ramped from 450 to 560 mV over 10 ns.

| Crossing | Threshold (mV) | Conversion slope (mV a mV) | Comparator delay (ns) | Load at each quad gate (fF) |
|---|---|---|---|---|
| ff_hot_low | 490.8 | 0.377 | 0.558 | 14.94 |
| ss_bcs_cold | 516.2 | 0.397 | 0.765 | 16.48 |
| ss_bcs_hot | 520.2 | 0.347 | 0.859 | 16.50 |
| ff_wcs_cold | 489.1 | 0.412 | 0.355 | 16.46 |
| ff_wcs_hot | 491.6 | 0.395 | 0.435 | 16.50 |
| ss_wcs_hot | 516.7 | 0.377 | 0.842 | 18.05 |

The threshold stays within 477 to 530 mV at every crossing (489.1 to 520.2 mV), where the old divider's
estimates had run from 469 to 554 mV. On the real quad waveform, swept at 22.5 mV/ns in the model bench, the
detector reads 501.8 to 534.9 mV over the eight corners, over 530 mV at slow_cold (531.7), ss_bcs_cold (533.0)
and ss_bcs_hot (534.9). The faster ramp accounts for about 2.4 mV of that at tt (Divider of like parts,
design notes), and the rest, 13 to 19 mV at those corners, was not looked into. The waveform's harmonics and
common mode are the first suspects, because each follower sees its own side's peak.

## Tuning and third harmonic

Tune bench with the settled start and the band-edge search (edges bench), the core loaded by the buffer,
the driver and the quad, with the bias network.

| Crossing | tuning_low (GHz) | tuning_high (GHz) | code_overlap (MHz) | third_harmonic (%) |
|---|---|---|---|---|
| ff_hot_low | 57.48 | 68.78 | 697 | 33.97 |
| ss_bcs_cold | 57.32 | 68.70 | 744 | 36.71 |
| ss_bcs_hot | 57.14 | 68.28 | 714 | 26.12 |
| ff_wcs_cold | 52.55 | 64.11 | 759 | 33.67 |
| ff_wcs_hot | 52.54 | 63.64 | 514 | 28.51 |
| ss_wcs_hot | 52.49 | 63.30 | 437 | **19.81** |

- third_harmonic holds at the first five crossings, 26.12% at worst (ss_bcs_hot), against 19.34% before the
  mend.
- At ss_wcs_hot it misses at every code, 19.8 to 24.6% over the bank and both vtune ends, worst at bank 15
  with vtune 0. The band-edge settings there are bank 6 with vtune 0.3807 V (58.313 GHz) and bank 0 with
  vtune 0.3360 V (62.691 GHz).
- The highest tuning_low is 57.48 GHz at ff_hot_low, 1.44% under 58.32 GHz, and the lowest tuning_high
  63.30 GHz at ss_wcs_hot, 1.05% over 62.64 GHz, so both band ends keep 1% of margin.
- The upper resonance still does not sit on three times the fundamental at every code. In small signal
  f2/(3 f1) runs from 1.034 at bank 0, vtune VCC, to 1.167 at bank 15, vtune 0, at ss_bcs_hot
  (Third harmonic at 105 C, design notes).

## Oscillator start-up

Startup bench at both bank ends, each run with the kick in both polarities.

| Crossing | Fundamental (GHz), bank 0 / 15 | t90 (ns) | Pair at 90% (ns) | Kick's share (mV) | en edge's part (mV) | Pair's least Vce (V) | Standby (mA) |
|---|---|---|---|---|---|---|---|
| ff_hot_low | 22.86 / 19.53 | 1.79 / 1.64 | 0.139 / 0.125 | 0.207 / 0.197 | 0.0040 / 0.0082 | 0.441 / 0.446 | 5.6 / 13.3 |
| ss_bcs_cold | 22.82 / 19.47 | 1.31 / 1.28 | 0.192 / 0.140 | 0.271 / 0.284 | 0.0036 / 0.0058 | 0.499 / 0.490 | 4.8 / 11.8 |
| ss_bcs_hot | 22.66 / 19.40 | 2.30 / 2.22 | 0.194 / 0.144 | 0.169 / 0.159 | 0.0018 / 0.0023 | 0.480 / 0.528 | 5.3 / 12.5 |
| ff_wcs_cold | 21.29 / 17.89 | 1.46 / 1.62 | 0.114 / 0.104 | 0.222 / 0.230 | 0.0079 / 0.0192 | 0.665 / 0.611 | 5.5 / 13.6 |
| ff_wcs_hot | 21.19 / 17.86 | 2.41 / 2.46 | 0.118 / 0.107 | 0.151 / 0.171 | 0.0048 / 0.0128 | 0.598 / 0.613 | 6.1 / 14.9 |
| ss_wcs_hot | 21.01 / 17.73 | 3.00 / 3.33 | 0.195 / 0.144 | 0.137 / 0.115 | 0.0016 / 0.0024 | 0.589 / 0.637 | 5.3 / 12.5 |

- The oscillator starts from the kick within 3.4 ns at every crossing (3.33 ns at ss_wcs_hot, bank 15), the
  dummies give up 90% of their current within 0.20 ns of en, and the kick's share is 12 to 94 times the en
  edge's part.
- The pair's least Vce is 0.441 V or more. On the mirrored core before the mend it fell to 0.276 to
  0.335 V at bank 0 at the three 1.1 V crossings. Which part of the tank's retune lifted it was not
  looked into.

## Bias network

The least phase margin of the line masters (stability bench) is 74.7 to 85.7 degrees, set by the ndrv
master, whose load is lighter with the driver's smaller tail. These runs still loaded ndet with the detector's old
0.5 mA tails. With the stand-in load fixed to the 0.13 mA tails (8f6b9fe), the locked corners give the
same least margin, 74.7 to 85.6 degrees, and the ndet master's own margin is 75.4 degrees or more
(stability bench, tt, slow_cold and fast_hot). The first five crossings were not rerun with it. ss_wcs_hot
ran with it, and its least margin is the ndrv master's.

| Crossing | Least phase margin (deg) |
|---|---|
| ff_hot_low | 76.9 |
| ss_bcs_cold | 74.7 |
| ss_bcs_hot | 75.8 |
| ff_wcs_cold | 75.0 |
| ff_wcs_hot | 85.7 |
| ss_wcs_hot | 75.8 |

## Quiet common mode

The quad stays quiet with the oscillator's en low and the chain biased, at 0.000002 mV or less after the
kicks at every crossing (quiet bench).
