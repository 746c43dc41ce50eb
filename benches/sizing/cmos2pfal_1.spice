* cmos2pfal_1 with its device widths as parameters, for the sizing study
.subckt cmos2pfal_1 A PC Y Y_N VDD VSS w_inv_p=0.3u w_inv_n=0.3u w_latch_p=0.15u w_latch_n=0.15u w_function=0.5u
* static inverter on VDD
XMIP A_INV A VDD VDD sg13_lv_pmos w={w_inv_p} l=0.13u ng=1
XMIN A_INV A VSS VSS sg13_lv_nmos w={w_inv_n} l=0.13u ng=1
* cross-coupled latch
XMP1 Y Y_N PC VDD sg13_lv_pmos w={w_latch_p} l=0.13u ng=1
XMP2 Y_N Y PC VDD sg13_lv_pmos w={w_latch_p} l=0.13u ng=1
XMN1 Y Y_N VSS VSS sg13_lv_nmos w={w_latch_n} l=0.13u ng=1
XMN2 Y_N Y VSS VSS sg13_lv_nmos w={w_latch_n} l=0.13u ng=1
* input NMOS
XMF1 PC A Y VSS sg13_lv_nmos w={w_function} l=0.13u ng=1
XMF2 PC A_INV Y_N VSS sg13_lv_nmos w={w_function} l=0.13u ng=1
.ends cmos2pfal_1
