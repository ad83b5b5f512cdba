* run at tt, 1.2 V, 27 C
.option seed=1 reltol=1e-4 method=gear
.temp 27
.param vdd=1.2
.param idark=35n
.param npz=40.0
.include cells.spice
.param cdet_used={cdet}
GERCAP pole-zero residual testbench
.end
