# C V^2 for the step, and 2 (RC/t) (1 - RC/t) C V^2 for the two 25 ns ramps, each within 1%

[figures.step_energy_fj]
min = 14.256
max = 14.544
unit = "fJ"

[figures.ramp_energy_fj]
min = 1.0949
max = 1.1170
unit = "fJ"
