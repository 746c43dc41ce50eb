* divider whose subcircuit file is absent
.include tests/cases/bench/absent.spice
V1 in 0 1.2
X1 in out half_cell
.control
op
let half = v(out)
print half
.endc
.end
