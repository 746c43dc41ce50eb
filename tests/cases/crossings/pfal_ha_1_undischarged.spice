* pfal_ha_1 before its discharge network, a case that the cold crossing must fail
.subckt pfal_ha_1 A A_N B B_N CO CO_N PC S S_N VDD VSS
* cross-coupled latch of the sum
XMP1 S S_N PC VDD sg13_lv_pmos w=3u l=0.13u ng=1
XMP2 S_N S PC VDD sg13_lv_pmos w=3u l=0.13u ng=1
XMN1 S S_N VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMN2 S_N S VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
* XOR network of S = A ^ B: two series pairs from PC to S
XMF1 PC A n1 VSS sg13_lv_nmos w=7u l=0.13u ng=1
XMF2 n1 B_N S VSS sg13_lv_nmos w=7u l=0.13u ng=1
XMF3 PC A_N n2 VSS sg13_lv_nmos w=7u l=0.13u ng=1
XMF4 n2 B S VSS sg13_lv_nmos w=7u l=0.13u ng=1
* and two series pairs from PC to S_N
XMF5 PC A n3 VSS sg13_lv_nmos w=7u l=0.13u ng=1
XMF6 n3 B S_N VSS sg13_lv_nmos w=7u l=0.13u ng=1
XMF7 PC A_N n4 VSS sg13_lv_nmos w=7u l=0.13u ng=1
XMF8 n4 B_N S_N VSS sg13_lv_nmos w=7u l=0.13u ng=1
* cross-coupled latch of the carry
XMP3 CO CO_N PC VDD sg13_lv_pmos w=3u l=0.13u ng=1
XMP4 CO_N CO PC VDD sg13_lv_pmos w=3u l=0.13u ng=1
XMN3 CO CO_N VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMN4 CO_N CO VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
* AND network of CO = A & B: series pair from PC to CO
XMF9 PC A n5 VSS sg13_lv_nmos w=7u l=0.13u ng=1
XMF10 n5 B CO VSS sg13_lv_nmos w=7u l=0.13u ng=1
* and parallel pair from PC to CO_N
XMF11 PC A_N CO_N VSS sg13_lv_nmos w=3u l=0.13u ng=1
XMF12 PC B_N CO_N VSS sg13_lv_nmos w=3u l=0.13u ng=1
.ends pfal_ha_1
