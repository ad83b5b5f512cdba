GERCAP loop-gain testbench
.param cdet_used={cdet} npz_used={npz}
.include $ROOT/benches/loop_open.spice

* pz into 2 kOhm
xload pz 0 pz_load
.end
