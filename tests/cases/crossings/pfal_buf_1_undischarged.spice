* pfal_buf_1 before its discharge network, a case that the cold crossing must fail
.subckt pfal_buf_1 A A_N PC Y Y_N VDD VSS
* cross-coupled latch
XMP1 Y Y_N PC VDD sg13_lv_pmos w=1.5u l=0.13u ng=1
XMP2 Y_N Y PC VDD sg13_lv_pmos w=1.5u l=0.13u ng=1
XMN1 Y Y_N VSS VSS sg13_lv_nmos w=0.75u l=0.13u ng=1
XMN2 Y_N Y VSS VSS sg13_lv_nmos w=0.75u l=0.13u ng=1
* function network
XMF1 PC A Y VSS sg13_lv_nmos w=2.5u l=0.13u ng=1
XMF2 PC A_N Y_N VSS sg13_lv_nmos w=2.5u l=0.13u ng=1
.ends pfal_buf_1
