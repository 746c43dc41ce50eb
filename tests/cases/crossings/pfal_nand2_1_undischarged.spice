* pfal_nand2_1 before its discharge network, a case that the cold crossing must fail
.subckt pfal_nand2_1 A A_N B B_N PC Y Y_N VDD VSS
* cross-coupled latch
XMP1 Y Y_N PC VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMP2 Y_N Y PC VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMN1 Y Y_N VSS VSS sg13_lv_nmos w=1.25u l=0.13u ng=1
XMN2 Y_N Y VSS VSS sg13_lv_nmos w=1.25u l=0.13u ng=1
* function network of Y = !(A & B): parallel pair from PC to Y
XMF1 PC A_N Y VSS sg13_lv_nmos w=3u l=0.13u ng=1
XMF2 PC B_N Y VSS sg13_lv_nmos w=3u l=0.13u ng=1
* and series pair from PC to Y_N
XMF3 PC A n1 VSS sg13_lv_nmos w=5u l=0.13u ng=1
XMF4 n1 B Y_N VSS sg13_lv_nmos w=5u l=0.13u ng=1
.ends pfal_nand2_1
