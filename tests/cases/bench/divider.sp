* divider with two figures
V1 in 0 1.2
R1 in out 1k
R2 out 0 1k
.control
op
let half = v(out)
let current_ua = -i(V1)*1e6
print half current_ua
.endc
.end
