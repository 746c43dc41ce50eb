[[dut]
cell = "pfal_buf_1"
