# Crossed corners

The locked corners pair slow transistors with worst-case passives at 1.1 V and -40 C, and fast ones with best-case
passives at 1.3 V and 105 C. We also ran each block's shortest bench at the crossings that the specification's
ranges allow, outside CI (`make crossed-corners`, configuration benches/crossed.toml). Every figure here is from the
schematic.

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
