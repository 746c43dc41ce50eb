[figures.half]
max = 1

[figures.quarter]
max = 1
