* a buffer whose widths are numbers
.subckt pfal_buf_1 A A_N PC Y Y_N VDD VSS
XMP1 Y Y_N PC VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XMP2 Y_N Y PC VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XMN1 Y Y_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMN2 Y_N Y VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMF1 PC A Y VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMF2 PC A_N Y_N VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends pfal_buf_1
