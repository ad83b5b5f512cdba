test deck for the operating-point copy
.param vdd=1.2
v1 vdd 0 {vdd}
r1 vdd mid 1k
r2 mid 0 3k
.control
op
wrnodev op.ic
.endc
.param npz=40
.end
