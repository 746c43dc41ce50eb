[[dut]]
cell = "pfal2cmos_dlat_1"
inputs = ["D"]
outputs = { Q = "not D" }
latch = true
