GERCAP mode change testbench
.param npz_used=40 mode_used=0 tpcode_used=3 idark_used=35n charge_used=0
.include $ROOT/benches/frontend_circuit.spice
xinjector in 0 injector q={charge_used} t0=100n

* PET to CT at 10 us and back at 70 us, N = 40
.control
set num_threads=1
alterparam mode_on_used=10u
alterparam mode_off_used=70u
reset
save v(so) v(xshaper.s1) v(mode) i(vdd) i(vddsh)
tran 10n 130u 0 20n

* reject an operating point far from idle
let idle_ma = -(i(vdd)[0] + i(vddsh)[0]) * 1000
print idle_ma
if idle_ma < 0.8 or idle_ma > 3
  echo "error: supply current at the operating point is far from idle"
  quit 3
end

meas tran mode_ct find v(mode) at=40u
meas tran mode_pet find v(mode) at=100u
print mode_ct mode_pet
if mode_ct < 0.6 or mode_pet > 0.3
  echo "error: the mode pin did not toggle"
  quit 3
end
meas tran so_pet find v(so) at=10u
meas tran so_ct find v(so) at=70u
meas tran s1_pet find v(xshaper.s1) at=10u
meas tran s1_ct find v(xshaper.s1) at=70u
meas tran s1_lowest min v(xshaper.s1)
meas tran so_highest max v(so)
let so_mode_step_mv = (so_ct - so_pet) * 1000
let s1_mode_step_mv = (s1_ct - s1_pet) * 1000
let so_over_rest_mv = (so_highest - so_pet) * 1000
print so_mode_step_mv s1_mode_step_mv so_over_rest_mv
wrdata so.dat v(so)
.endc
.end
