title = "no cells"
