[figures.half
max = 1
