GERCAP servo loop testbench
* N = 10 is the worst case: fewer unit gates on vgf raise the servo crossover.
.param npz_used=10
.include $ROOT/benches/servo_loop.spice
.end
