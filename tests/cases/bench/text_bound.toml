[figures.half]
max = "0.61"
