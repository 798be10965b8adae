RC step for the raw-file tests: 1 V into 1 kOhm and 1 pF stores 1 pC
V1 IN 0 pwl(0 0 1n 0 1.1n 1)
R1 IN OUT 1k
C1 OUT 0 1p
.tran 50p 12n 0 50p
.control
run
let charge_current = -v1#branch
set filetype=ascii
write rc_step.raw v(in) v(out) charge_current
.endc
.end
