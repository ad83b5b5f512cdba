GERCAP shaper linearity testbench
.param npz_used={npz} mode_used={mode} tpcode_used=3 idark_used=35n charge_used=5f
.include $ROOT/benches/frontend_circuit.spice

* PET charges 5 to 100 fC, CT a fifth of them, each from the operating point
* s1 keeps a step for the baseline loop's 16 us, so the pulses run one at a
* time instead of in a train.
xinjector in 0 injector q={charge_used * (1 - 0.8 * mode_used)} t0=100n

.control
set num_threads=1
save v(so) i(vdd) i(vddsh)
foreach charge 5f 10f 20f 50f 100f
  alterparam charge_used = $charge
  reset
  tran 0.2n 400n 0 0.5n
  * reject an operating point far from idle
  let idle_ma = -(i(vdd)[0] + i(vddsh)[0]) * 1000
  print idle_ma
  if idle_ma < 0.8 or idle_ma > 3
    echo "error: supply current at the operating point is far from idle"
    quit 3
  end
  wrdata so_{$charge}.dat v(so)
end
.endc
.end
