[figures.half]
min = 0.61
max = 0.59
