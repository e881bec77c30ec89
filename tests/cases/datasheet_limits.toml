include = "tests/cases/datasheet_limits_locked.toml"

[[spec]]
name = "hbt_vce"
figure = "chain.vce_peak_v"
max = 1.6
unit = "V"
