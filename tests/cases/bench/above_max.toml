[figures.half]
min = 0.59
max = 0.59999
