GERCAP shaper testbench
.param npz_used=10 mode_used={mode} tpcode_used=3 idark_used=35n charge_used=20f
.include $ROOT/benches/frontend_circuit.spice
xinjector in 0 injector q={charge_used} t0=100n

* 20 fC at N = 10, 25 and 40 in one run, each from its operating point
.control
set num_threads=1
save v(so) i(vdd) i(vddsh)
foreach units 10 25 40
  alterparam npz_used = $units
  reset
  tran 0.2n 1.2u 0 0.5n
  * reject an operating point far from idle
  let idle_ma = -(i(vdd)[0] + i(vddsh)[0]) * 1000
  print idle_ma
  if idle_ma < 0.8 or idle_ma > 3
    echo "error: supply current at the operating point is far from idle"
    quit 3
  end
  wrdata so_{$units}.dat v(so)
end
.endc
.end
