[target]
f_low_ghz = 18.2
f_high_ghz = "22.1
