GERCAP channel testbench
.param npz_used={npz}
.include $ROOT/benches/channel_circuit.spice

* pz into 2 kOhm
xload load 0 pz_load
.end
