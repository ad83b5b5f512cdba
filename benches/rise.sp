GERCAP rise-time testbench
.param npz_used=40
.include $ROOT/benches/rise_channel.spice

* pz into 2 kOhm, N = 40
xload pz 0 pz_load
.end
