* pfal_buf_1 with its device widths as parameters, for the sizing study
.subckt pfal_buf_1 A A_N PC Y Y_N VDD VSS w_latch_p=0.15u w_latch_n=0.15u w_function=0.5u w_discharge=0.3u
* cross-coupled latch
XMP1 Y Y_N PC VDD sg13_lv_pmos w={w_latch_p} l=0.13u ng=1
XMP2 Y_N Y PC VDD sg13_lv_pmos w={w_latch_p} l=0.13u ng=1
XMN1 Y Y_N VSS VSS sg13_lv_nmos w={w_latch_n} l=0.13u ng=1
XMN2 Y_N Y VSS VSS sg13_lv_nmos w={w_latch_n} l=0.13u ng=1
* function network
XMF1 PC A Y VSS sg13_lv_nmos w={w_function} l=0.13u ng=1
XMF2 PC A_N Y_N VSS sg13_lv_nmos w={w_function} l=0.13u ng=1
* discharge network: each rail to VSS while the input that makes it low is high
XMD1 Y A_N VSS VSS sg13_lv_nmos w={w_discharge} l=0.13u ng=1
XMD2 Y_N A VSS VSS sg13_lv_nmos w={w_discharge} l=0.13u ng=1
.ends pfal_buf_1
