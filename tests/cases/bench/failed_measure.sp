* divider whose measure lies past the end of the run
V1 in 0 1.2
R1 in out 1k
R2 out 0 1k
.control
tran 1n 10n
meas tran late find v(out) at=20n
let half = v(out)[0]
let current_ua = -i(V1)[0]*1e6
print half current_ua
.endc
.end
