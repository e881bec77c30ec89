[tt]
low = {bank = 9, vtune = 0.0}
high = {bank = 2}
