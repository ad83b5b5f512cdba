GERCAP shaper gain under mismatch
.param npz_used=25 mode_used=0 tpcode_used=3 idark_used=35n charge_used=20f
.include $ROOT/benches/frontend_circuit.spice
xinjector in 0 injector q={charge_used} t0=100n

* 20 fC at N = 25 in PET, from the operating point
.control
set num_threads=1
save v(so) i(vdd) i(vddsh)
tran 0.2n 300n 0 0.5n
* reject an operating point far from idle
let idle_ma = -(i(vdd)[0] + i(vddsh)[0]) * 1000
print idle_ma
if idle_ma < 0.8 or idle_ma > 3
  echo "error: supply current at the operating point is far from idle"
  quit 3
end
meas tran so_base avg v(so) from=80n to=100n
meas tran so_top max v(so) from=100n to=300n
let gain_mv_fc = (so_top - so_base) * 1000 / 20
print gain_mv_fc
.endc
.end
