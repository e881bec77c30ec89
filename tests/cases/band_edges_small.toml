[tt]
low = {bank = 9, vtune = 0.0}
high = {bank = 2, vtune = 1.2}

[slow_cold]
low = {bank = 16, vtune = 0.0}
