* pfal2cmos_dlat_1 written from a pfal_buf_1 on pc0 by a strobe in its hold, at the typical corner and 10 MHz
.lib cornerMOSlv.lib mos_tt
.temp 25
.option trtol=1 reltol=1e-4
.include build/extracted/pfal2cmos_dlat_1.spice
.include build/extracted/pfal_buf_1.spice

* supplies and power clock, the latch's own VDD
Vvdd vdd 0 1.2
Vvdd_latch vdd_latch 0 1.2
Vpc0 pc0 0 pulse(0 1.2 0 25n 25n 25n 100n)

* ideal dual-rail data on the phase before pc0, with bit n held from nT to nT + T/4: 0 0 1 1 0 0 1
* 0 1 0, and 0 for the strobe after the last judged cycle
Vdata data 0 pwl(0 0 175n 0 200n 1.2 225n 1.2 250n 0 275n 0 300n 1.2 325n 1.2 350n 0
+ 575n 0 600n 1.2 625n 1.2 650n 0 775n 0 800n 1.2 825n 1.2 850n 0)
Vdata_n data_n 0 pwl(0 1.2 25n 1.2 50n 0 75n 0 100n 1.2 125n 1.2 150n 0 375n 0 400n 1.2 425n 1.2
+ 450n 0 475n 0 500n 1.2 525n 1.2 550n 0 675n 0 700n 1.2 725n 1.2 750n 0 875n 0 900n 1.2 925n 1.2
+ 950n 0 975n 0 1000n 1.2 1025n 1.2 1050n 0)

* strobe from T/4 + T/16 to T/2 - T/16, inside the hold of pc0
Ven en 0 pulse(0 1.2 31.25n 50p 50p 12.45n 100n)

Xbuf data data_n pc0 d d_n vdd 0 pfal_buf_1
Xlatch d d_n en q vdd_latch 0 pfal2cmos_dlat_1

* wire
Cd d 0 2f
Cd_n d_n 0 2f
Cq q 0 2f

* latch energy from VDD in joules, as volts on 1 F
Be_vdd 0 e_vdd i = -v(vdd_latch)*i(Vvdd_latch)
Ce_vdd e_vdd 0 1
.ic v(e_vdd)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 200p 1040n 0 200p

* cycles 2 to 9 are judged: Q from the fall of their strobe to the rise of the next one, and the
* delay from EN to Q where the bit flips
compose bits values 0 0 1 1 0 0 1 0 1 0 0
let period = 100n
let wrong_cycles = 0
let q_least_one = 10
let q_greatest_zero = -10
let delay_rise_ps = -1
let delay_fall_ps = -1

let cycle = 2
while cycle le 9
  let start = cycle*period + 43.75n
  let stop = start + period - 12.5n
  if bits[cycle] eq 1
    meas tran level min v(q) from=$&start to=$&stop
    let wrong_cycles = wrong_cycles + (level lt 0.6)
    if level lt q_least_one
      let q_least_one = level
    end
  else
    meas tran level max v(q) from=$&start to=$&stop
    let wrong_cycles = wrong_cycles + (level gt 0.6)
    if level gt q_greatest_zero
      let q_greatest_zero = level
    end
  end

  let begin = cycle*period
  if bits[cycle] ne bits[cycle - 1]
    if bits[cycle] eq 1
      meas tran delay trig v(en) val=0.6 rise=1 td=$&begin targ v(q) val=0.6 rise=1 td=$&begin
      if delay*1e12 gt delay_rise_ps
        let delay_rise_ps = delay*1e12
      end
    else
      meas tran delay trig v(en) val=0.6 rise=1 td=$&begin targ v(q) val=0.6 fall=1 td=$&begin
      if delay*1e12 gt delay_fall_ps
        let delay_fall_ps = delay*1e12
      end
    end
  end
  let cycle = cycle + 1
end

meas tran vdd_first find v(e_vdd) at=200n
meas tran vdd_last find v(e_vdd) at=1000n
let vdd_energy_fj = (vdd_last - vdd_first)/8*1e15

print wrong_cycles
print q_least_one q_greatest_zero
print delay_rise_ps delay_fall_ps
print vdd_energy_fj
wrdata waves.txt v(data) v(d) v(d_n) v(en) v(q) v(pc0) i(Vvdd_latch)
.endc
.end
