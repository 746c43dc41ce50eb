[[dut]]
cell = "pfal_ha_1"
inputs = ["A", "B", "C"]
outputs = { S = "A != B" }
