[figures.half]
min = 0.60001
max = 0.61
