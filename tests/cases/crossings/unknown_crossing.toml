[[dut]]
cell = "pfal_buf_1"
inputs = ["A"]
outputs = { Y = "A" }
ci = ["nokit_1p08V_m40C_100MHz_max"]
