GERCAP linearity testbench
.param npz_used={npz}
.include $ROOT/benches/inl_channel.spice

* pz into 2 kOhm, N from the row
xload pz 0 pz_load
.end
