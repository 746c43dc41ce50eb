* divider from an included subcircuit
.include tests/cases/bench/half_cell.spice
V1 in 0 1.2
X1 in out half_cell
.control
op
let half = v(out)
let current_ua = -i(V1)*1e6
print half current_ua
.endc
.end
