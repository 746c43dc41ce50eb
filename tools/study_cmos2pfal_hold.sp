* cmos2pfal core with its input changing while PC is high
* latch and inverter devices of 0.5 um, not the widths of the built cmos2pfal_1
* schematic study at the typical corner, 10 MHz; run with the kit's .spiceinit and PDK=ihp-sg13g2
* tfall = 137.5n drops A in the middle of hold; tfall = 400n holds A through the run
.lib cornerMOSlv.lib mos_tt
.param tfall=137.5n

VDD vdd 0 1.2
VPC pc 0 PWL(0 0 25n 1.2 50n 1.2 75n 0 100n 0 125n 1.2 150n 1.2 175n 0 200n 0 225n 1.2 250n 1.2 275n 0 300n 0)
VA a 0 PWL(0 1.2 {tfall} 1.2 {tfall+100p} 0)

* static inverter on VDD
XMIP an a vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMIN an a 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1

* input NMOS
XMA pc a y 0 sg13_lv_nmos w=1.0u l=0.13u ng=1
XMAN pc an yn 0 sg13_lv_nmos w=1.0u l=0.13u ng=1

* latch
XP1 y yn pc vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XP2 yn y pc vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XN1 y yn 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XN2 yn y 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
CY y 0 5f
CYN yn 0 5f

.control
set num_threads=1
tran 10p 300n 0 50p
let ppc = -v(pc)*i(vpc)
meas tran e_pc_cycle integ ppc from=100n to=200n
meas tran e_pc_hold integ ppc from=137.5n to=150n
meas tran e_pc_recover integ ppc from=150n to=175n
meas tran yn_max max v(yn) from=137.6n to=175n
.endc
.end
