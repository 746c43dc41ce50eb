[[dut]]
cell = "pfal_nand2_1"
inputs = ["A", "B"]
outputs = { Y = "not (A and C)" }
