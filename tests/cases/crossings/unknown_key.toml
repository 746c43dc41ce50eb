[[dut]]
cell = "pfal_buf_1"
inputs = ["A"]
outputs = { Y = "A" }
drive = "strong"
