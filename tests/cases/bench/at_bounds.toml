[figures.half]
min = 0.6
max = 0.6

[figures.current_ua]
min = 600
max = 600
