[figures.half]
min = 0.59
max = 0.61
unit = "V"

[figures.current_ua]
min = 590
max = 610
unit = "uA"
