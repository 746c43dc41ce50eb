[figures.Half]
max = 1
