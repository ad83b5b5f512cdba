GERCAP loop-gain testbench at the lowest pz load
.param cdet_used={cdet} npz_used=40
.include $ROOT/benches/loop_open.spice

* pz into 50 Ohm, N = 40
xload pz 0 pz_low_load
.end
