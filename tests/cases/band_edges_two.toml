[tt]
low = {bank = 10, vtune = 0.2522}
high = {bank = 4, vtune = 0.4194}

[ss_bcs_hot]
low = {bank = 15, vtune = 0.3758}
high = {bank = 7, vtune = 0.3074}
