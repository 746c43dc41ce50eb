* pfal_buf_1 before its discharge network, with its widths as parameters: a case that the cold check must fail
.subckt pfal_buf_1 A A_N PC Y Y_N VDD VSS w_latch_p=0.15u w_latch_n=0.15u w_function=0.5u
* cross-coupled latch
XMP1 Y Y_N PC VDD sg13_lv_pmos w={w_latch_p} l=0.13u ng=1
XMP2 Y_N Y PC VDD sg13_lv_pmos w={w_latch_p} l=0.13u ng=1
XMN1 Y Y_N VSS VSS sg13_lv_nmos w={w_latch_n} l=0.13u ng=1
XMN2 Y_N Y VSS VSS sg13_lv_nmos w={w_latch_n} l=0.13u ng=1
* function network
XMF1 PC A Y VSS sg13_lv_nmos w={w_function} l=0.13u ng=1
XMF2 PC A_N Y_N VSS sg13_lv_nmos w={w_function} l=0.13u ng=1
.ends pfal_buf_1
