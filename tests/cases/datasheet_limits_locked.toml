[[spec]]
name = "fundamental"
figure = "startup.f_osc_ghz"
min = 16.0
max = 24.0
unit = "GHz"

[[spec]]
name = "third_harmonic"
figure = "tune.h3_ratio_pct"
min = 25.0
unit = "%"

[[spec]]
name = "model_agreement"
figure = "model.cal_error_db"
max = 1.0
unit = "dB"

[[spec]]
name = "phase_noise"
figure = "phase_noise.pn_1mhz_dbc"
max = -88.0
unit = "dBc/Hz"
stretch = true
