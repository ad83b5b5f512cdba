GERCAP channel testbench at the lowest pz load
.param npz_used={npz}
.include $ROOT/benches/channel_circuit.spice

* pz into 50 Ohm
xload load 0 pz_low_load
.end
