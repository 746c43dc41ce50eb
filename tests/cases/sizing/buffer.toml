cell = "pfal_buf_1"
schematic = "benches/sizing/pfal_buf_1.spice"
input = ["A", "A_N"]
output = ["Y", "Y_N"]
fanouts = [1, 1, 1, 1, 1, 1, 1, 2, 2, 2, 2, 2]
max_capacitance_ff = 10
driver = "pfal_buf_1"

[widths]
w_latch_p = [0.15, 0.3]
w_latch_n = [0.15]
w_function = [0.5, 1.0]

[chosen]
w_latch_p = 0.15
w_latch_n = 0.15
w_function = 1.0
