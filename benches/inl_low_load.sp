GERCAP linearity testbench at the lowest pz load
.param npz_used=40
.include $ROOT/benches/inl_channel.spice

* pz into 50 Ohm, N = 40
xload pz 0 pz_low_load
.end
