* garbled case: XMF1 with a longer gate
.subckt pfal_nand2_1 A A_N B B_N PC Y Y_N VDD VSS
XMP1 Y Y_N PC VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMP2 Y_N Y PC VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMN1 Y Y_N VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMN2 Y_N Y VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMF1 PC A_N Y VSS sg13_lv_nmos w=2u l=0.15u ng=1
XMF2 PC B_N Y VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMF3 PC A n1 VSS sg13_lv_nmos w=4u l=0.13u ng=1
XMF4 n1 B Y_N VSS sg13_lv_nmos w=4u l=0.13u ng=1
.ends pfal_nand2_1
