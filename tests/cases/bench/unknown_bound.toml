[figures.half]
maximum = 1
