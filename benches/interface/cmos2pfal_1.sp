* cmos2pfal_1 on pc0 with static A, driving a pfal_buf_1 on pc1, at the typical corner and 10 MHz
.lib cornerMOSlv.lib mos_tt
.temp 25
.option trtol=1 reltol=1e-4
.include build/extracted/cmos2pfal_1.spice
.include build/extracted/pfal_buf_1.spice

* supplies and power clocks, the converter's own
Vvdd vdd 0 1.2
Vvdd_conv vdd_conv 0 1.2
Vpc_conv pc_conv 0 pulse(0 1.2 0 25n 25n 25n 100n)
Vpc1 pc1 0 pulse(0 1.2 25n 25n 25n 25n 100n)
Vpc2 pc2 0 pulse(0 1.2 50n 25n 25n 25n 100n)

* A of cycle n changes at nT - T/8, in the middle of the wait of pc0, and carries 0 0 1 1 0 0 1 0 1 0
Va a 0 pwl(0 0 187.5n 0 187.55n 1.2 387.5n 1.2 387.55n 0 587.5n 0 587.55n 1.2 687.5n 1.2 687.55n 0
+ 787.5n 0 787.55n 1.2 887.5n 1.2 887.55n 0)

Xconv a pc_conv y y_n vdd_conv 0 cmos2pfal_1
Vprobe_y y probe_y 0
Vprobe_y_n y_n probe_y_n 0
Xbuf probe_y probe_y_n pc1 b b_n vdd 0 pfal_buf_1
Xload b b_n pc2 l l_n vdd 0 pfal_buf_1

* wire
Cy y 0 2f
Cy_n y_n 0 2f
Cb b 0 2f
Cb_n b_n 0 2f
Cl l 0 2f
Cl_n l_n 0 2f

* converter energy in joules, as volts on 1 F: from PC, from VDD, from the A source, and out to
* the buffer, whose gates hand charge back to Y and Y_N while pc1 rises
Be_pc 0 e_pc i = -v(pc_conv)*i(Vpc_conv)
Ce_pc e_pc 0 1
Be_vdd 0 e_vdd i = -v(vdd_conv)*i(Vvdd_conv)
Ce_vdd e_vdd 0 1
Be_in 0 e_in i = -v(a)*i(Va)
Ce_in e_in 0 1
Be_out 0 e_out i = v(y)*i(Vprobe_y) + v(y_n)*i(Vprobe_y_n)
Ce_out e_out 0 1
.ic v(e_pc)=0 v(e_vdd)=0 v(e_in)=0 v(e_out)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 200p 1000n 0 200p

* cycles 2 to 9 are judged, each in the hold of the converter and then of the buffer
compose bits values 0 0 1 1 0 0 1 0 1 0
let period = 100n
let wrong_cycles = 0
let converter_least_high = 10
let converter_greatest_low = -10
let buffer_least_high = 10
let buffer_greatest_low = -10

let cycle = 2
while cycle le 9
  let start = cycle*period + period/4
  let stop = start + period/4
  if bits[cycle] eq 1
    meas tran high min v(y) from=$&start to=$&stop
    meas tran low max v(y_n) from=$&start to=$&stop
  else
    meas tran high min v(y_n) from=$&start to=$&stop
    meas tran low max v(y) from=$&start to=$&stop
  end
  let wrong = (high lt 0.6) or (low gt 0.6)
  if high lt converter_least_high
    let converter_least_high = high
  end
  if low gt converter_greatest_low
    let converter_greatest_low = low
  end

  let start = stop
  let stop = start + period/4
  if bits[cycle] eq 1
    meas tran high min v(b) from=$&start to=$&stop
    meas tran low max v(b_n) from=$&start to=$&stop
  else
    meas tran high min v(b_n) from=$&start to=$&stop
    meas tran low max v(b) from=$&start to=$&stop
  end
  let wrong = wrong or (high lt 0.6) or (low gt 0.6)
  if high lt buffer_least_high
    let buffer_least_high = high
  end
  if low gt buffer_greatest_low
    let buffer_greatest_low = low
  end

  let wrong_cycles = wrong_cycles + wrong
  let cycle = cycle + 1
end

* energy per cycle over the same eight cycles, each from the start of the wait of pc0 that
* carries its A edge
meas tran pc_first find v(e_pc) at=175n
meas tran pc_last find v(e_pc) at=975n
meas tran vdd_first find v(e_vdd) at=175n
meas tran vdd_last find v(e_vdd) at=975n
meas tran in_first find v(e_in) at=175n
meas tran in_last find v(e_in) at=975n
meas tran out_first find v(e_out) at=175n
meas tran out_last find v(e_out) at=975n
let pc_energy_fj = (pc_last - pc_first)/8*1e15
let vdd_energy_fj = (vdd_last - vdd_first)/8*1e15
let input_energy_fj = (in_last - in_first)/8*1e15
let output_energy_fj = (out_last - out_first)/8*1e15
let energy_fj = pc_energy_fj + vdd_energy_fj + input_energy_fj - output_energy_fj

print wrong_cycles
print converter_least_high converter_greatest_low buffer_least_high buffer_greatest_low
print pc_energy_fj vdd_energy_fj input_energy_fj output_energy_fj energy_fj
wrdata waves.txt v(a) v(y) v(y_n) v(b) v(b_n) v(pc_conv) v(pc1) i(Vpc_conv) i(Vvdd_conv) i(Va) i(Vprobe_y) i(Vprobe_y_n)
.endc
.end
