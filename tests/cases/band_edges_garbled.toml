[tt
low = 3
