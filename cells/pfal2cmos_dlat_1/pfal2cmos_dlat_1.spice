* pfal2cmos_dlat_1: static latch on VDD written from the rails D, D_N while EN is high, Q = D
.subckt pfal2cmos_dlat_1 D D_N EN Q VDD VSS
* storage: M holds D, M_N its inverse
XMP1 M M_N VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMP2 M_N M VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMN1 M M_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMN2 M_N M VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* write: the high rail pulls its side low through the shared enable device, so that the slow
* rails gate only series devices and no static gate
XMW1 M_N D T VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMW2 M D_N T VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XME T EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* output
XMQP Q M_N VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMQN Q M_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends pfal2cmos_dlat_1
