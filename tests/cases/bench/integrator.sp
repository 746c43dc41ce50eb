* energy integrators of the interface benches on two RC loads of 100k and 10f, at 10 MHz
.option trtol=1 reltol=1e-4
Vstep step 0 pulse(0 1.2 10n 1p 1p 40n 100n)
Rstep step step_c 100k
Cstep step_c 0 10f
Vramp ramp 0 pulse(0 1.2 0 25n 25n 25n 100n)
Rramp ramp ramp_c 100k
Cramp ramp_c 0 10f

Be_step 0 e_step i = -v(step)*i(Vstep)
Ce_step e_step 0 1
Be_ramp 0 e_ramp i = -v(ramp)*i(Vramp)
Ce_ramp e_ramp 0 1
.ic v(e_step)=0 v(e_ramp)=0

.control
set num_threads=1
option numdgt=7
tran 200p 1000n 0 200p
meas tran step_first find v(e_step) at=200n
meas tran step_last find v(e_step) at=1000n
meas tran ramp_first find v(e_ramp) at=200n
meas tran ramp_last find v(e_ramp) at=1000n
let step_energy_fj = (step_last - step_first)/8*1e15
let ramp_energy_fj = (ramp_last - ramp_first)/8*1e15
print step_energy_fj ramp_energy_fj
.endc
.end
