* pfal2cmos_dlat_1 with its device widths as parameters, for the sizing of the sense latch
.subckt pfal2cmos_dlat_1 D D_N EN Q VDD VSS w_latch_p=0.3u w_latch_n=0.3u w_write=0.5u w_enable=0.5u w_out_p=0.3u w_out_n=0.3u
* storage
XMP1 M M_N VDD VDD sg13_lv_pmos w={w_latch_p} l=0.13u ng=1
XMP2 M_N M VDD VDD sg13_lv_pmos w={w_latch_p} l=0.13u ng=1
XMN1 M M_N VSS VSS sg13_lv_nmos w={w_latch_n} l=0.13u ng=1
XMN2 M_N M VSS VSS sg13_lv_nmos w={w_latch_n} l=0.13u ng=1
* write
XMW1 M_N D T VSS sg13_lv_nmos w={w_write} l=0.13u ng=1
XMW2 M D_N T VSS sg13_lv_nmos w={w_write} l=0.13u ng=1
XME T EN VSS VSS sg13_lv_nmos w={w_enable} l=0.13u ng=1
* output
XMQP Q M_N VDD VDD sg13_lv_pmos w={w_out_p} l=0.13u ng=1
XMQN Q M_N VSS VSS sg13_lv_nmos w={w_out_n} l=0.13u ng=1
.ends pfal2cmos_dlat_1
