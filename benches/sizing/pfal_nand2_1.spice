* pfal_nand2_1 with its device widths as parameters, for the sizing study
.subckt pfal_nand2_1 A A_N B B_N PC Y Y_N VDD VSS w_latch_p=0.15u w_latch_n=0.15u w_series=0.5u w_parallel=0.5u w_discharge=0.3u
* cross-coupled latch
XMP1 Y Y_N PC VDD sg13_lv_pmos w={w_latch_p} l=0.13u ng=1
XMP2 Y_N Y PC VDD sg13_lv_pmos w={w_latch_p} l=0.13u ng=1
XMN1 Y Y_N VSS VSS sg13_lv_nmos w={w_latch_n} l=0.13u ng=1
XMN2 Y_N Y VSS VSS sg13_lv_nmos w={w_latch_n} l=0.13u ng=1
* function network of Y = !(A & B): parallel pair from PC to Y
XMF1 PC A_N Y VSS sg13_lv_nmos w={w_parallel} l=0.13u ng=1
XMF2 PC B_N Y VSS sg13_lv_nmos w={w_parallel} l=0.13u ng=1
* and series pair from PC to Y_N
XMF3 PC A n1 VSS sg13_lv_nmos w={w_series} l=0.13u ng=1
XMF4 n1 B Y_N VSS sg13_lv_nmos w={w_series} l=0.13u ng=1
* discharge network of Y: series pair from Y to VSS, on while A & B
XMD1 Y A d1 VSS sg13_lv_nmos w={w_discharge} l=0.13u ng=1
XMD2 d1 B VSS VSS sg13_lv_nmos w={w_discharge} l=0.13u ng=1
* and parallel pair from Y_N to VSS, on while A_N | B_N
XMD3 Y_N A_N VSS VSS sg13_lv_nmos w={w_discharge} l=0.13u ng=1
XMD4 Y_N B_N VSS VSS sg13_lv_nmos w={w_discharge} l=0.13u ng=1
.ends pfal_nand2_1
