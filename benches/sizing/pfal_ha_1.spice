* pfal_ha_1 with its device widths as parameters, for the sizing study
.subckt pfal_ha_1 A A_N B B_N CO CO_N PC S S_N VDD VSS w_latch_p=0.15u w_latch_n=0.15u w_series=0.5u w_parallel=0.5u w_discharge=0.3u
* cross-coupled latch of the sum
XMP1 S S_N PC VDD sg13_lv_pmos w={w_latch_p} l=0.13u ng=1
XMP2 S_N S PC VDD sg13_lv_pmos w={w_latch_p} l=0.13u ng=1
XMN1 S S_N VSS VSS sg13_lv_nmos w={w_latch_n} l=0.13u ng=1
XMN2 S_N S VSS VSS sg13_lv_nmos w={w_latch_n} l=0.13u ng=1
* XOR network of S = A ^ B: two series pairs from PC to S
XMF1 PC A n1 VSS sg13_lv_nmos w={w_series} l=0.13u ng=1
XMF2 n1 B_N S VSS sg13_lv_nmos w={w_series} l=0.13u ng=1
XMF3 PC A_N n2 VSS sg13_lv_nmos w={w_series} l=0.13u ng=1
XMF4 n2 B S VSS sg13_lv_nmos w={w_series} l=0.13u ng=1
* and two series pairs from PC to S_N
XMF5 PC A n3 VSS sg13_lv_nmos w={w_series} l=0.13u ng=1
XMF6 n3 B S_N VSS sg13_lv_nmos w={w_series} l=0.13u ng=1
XMF7 PC A_N n4 VSS sg13_lv_nmos w={w_series} l=0.13u ng=1
XMF8 n4 B_N S_N VSS sg13_lv_nmos w={w_series} l=0.13u ng=1
* cross-coupled latch of the carry
XMP3 CO CO_N PC VDD sg13_lv_pmos w={w_latch_p} l=0.13u ng=1
XMP4 CO_N CO PC VDD sg13_lv_pmos w={w_latch_p} l=0.13u ng=1
XMN3 CO CO_N VSS VSS sg13_lv_nmos w={w_latch_n} l=0.13u ng=1
XMN4 CO_N CO VSS VSS sg13_lv_nmos w={w_latch_n} l=0.13u ng=1
* AND network of CO = A & B: series pair from PC to CO
XMF9 PC A n5 VSS sg13_lv_nmos w={w_series} l=0.13u ng=1
XMF10 n5 B CO VSS sg13_lv_nmos w={w_series} l=0.13u ng=1
* and parallel pair from PC to CO_N
XMF11 PC A_N CO_N VSS sg13_lv_nmos w={w_parallel} l=0.13u ng=1
XMF12 PC B_N CO_N VSS sg13_lv_nmos w={w_parallel} l=0.13u ng=1
* discharge network of S: two series pairs from S to VSS, on while A == B
XMD1 S A d1 VSS sg13_lv_nmos w={w_discharge} l=0.13u ng=1
XMD2 d1 B VSS VSS sg13_lv_nmos w={w_discharge} l=0.13u ng=1
XMD3 S A_N d2 VSS sg13_lv_nmos w={w_discharge} l=0.13u ng=1
XMD4 d2 B_N VSS VSS sg13_lv_nmos w={w_discharge} l=0.13u ng=1
* and two series pairs from S_N to VSS, on while A != B
XMD5 S_N A d3 VSS sg13_lv_nmos w={w_discharge} l=0.13u ng=1
XMD6 d3 B_N VSS VSS sg13_lv_nmos w={w_discharge} l=0.13u ng=1
XMD7 S_N A_N d4 VSS sg13_lv_nmos w={w_discharge} l=0.13u ng=1
XMD8 d4 B VSS VSS sg13_lv_nmos w={w_discharge} l=0.13u ng=1
* discharge network of CO: parallel pair from CO to VSS, on while A_N | B_N
XMD9 CO A_N VSS VSS sg13_lv_nmos w={w_discharge} l=0.13u ng=1
XMD10 CO B_N VSS VSS sg13_lv_nmos w={w_discharge} l=0.13u ng=1
* and series pair from CO_N to VSS, on while A & B
XMD11 CO_N A d5 VSS sg13_lv_nmos w={w_discharge} l=0.13u ng=1
XMD12 d5 B VSS VSS sg13_lv_nmos w={w_discharge} l=0.13u ng=1
.ends pfal_ha_1
