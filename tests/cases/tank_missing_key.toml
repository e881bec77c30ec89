# Inputs of tank.py. Capacitances are differential unless named _se (single-ended, per side).

[target]
f_low_ghz = 18.2          # code 15, vtune at 0
f_high_ghz = 22.1         # code 0, vtune at VCC
ratio = 3.0               # upper over lower resonance, at code 8
gain = 0.40               # secondary over primary at the fundamental
varactor_swing_pct = 2.5  # at code 15
band_low_ghz = 19.44
band_high_ghz = 20.88
margin_pct = 1.0
tolerance_pct = 0.5       # ngspice against the equations

[transformer]
k = 0.65
lp_ph = 300.0
q = 10.0

# Measured small-signal at 20 GHz, tt (npn13G2 Nx=10 at 3 mA, Vce 0.83 V).
# Base and collector figures come from the tune bench's correction where noted.
[parasitics]
base_se_ff = 64.0         # cje group: Cbe (junction and diffusion) + Cbc
collector_load_se_ff = 15.0  # buffer input stand-in and wire
base_load_se_ff = 15.0    # divider input, varactor wells, wire
switch_off_pct = 12.0     # off switch drain cap as % of its cmim unit

[varactor]
c_max_ff_per_um2 = 1.131  # sg13_lv_pmos, gate at vbb, well at 0 V
c_min_ff_per_um2 = 0.362  # well at VCC

[corners.slow_cold]
cmim = 1.10
cje = 1.17
cjc = 1.13

[corners.fast_hot]
cmim = 0.90
cje = 0.83
cjc = 0.87
