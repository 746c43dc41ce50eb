* cmos2pfal_1: static CMOS A to dual-rail Y = A on power clock PC
.subckt cmos2pfal_1 A PC Y Y_N VDD VSS
* static inverter on VDD
XMIP A_INV A VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMIN A_INV A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* cross-coupled latch
XMP1 Y Y_N PC VDD sg13_lv_pmos w=3.0u l=0.13u ng=1
XMP2 Y_N Y PC VDD sg13_lv_pmos w=3.0u l=0.13u ng=1
XMN1 Y Y_N VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
XMN2 Y_N Y VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
* input NMOS
XMF1 PC A Y VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
XMF2 PC A_INV Y_N VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
.ends cmos2pfal_1
