* two sources that fix one node at different levels, so no operating point exists
v1 a 0 1
v2 a 0 pwl(0 0 1n 2)
r1 a 0 1k
.control
tran 1p 2n
meas tran level find v(a) at=1n
.endc
.end
