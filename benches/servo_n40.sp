GERCAP servo loop testbench at N = 40
.param npz_used=40
.include $ROOT/benches/servo_loop.spice
.end
