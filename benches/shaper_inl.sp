GERCAP shaper linearity testbench
.param npz_used={npz} mode_used={mode} tpcode_used=3 idark_used=35n charge_used=5f
.include $ROOT/benches/frontend_circuit.spice

* PET charges 5 to 100 fC, CT a fifth of them, each from the operating point
* s1 keeps a step for the baseline loop's 16 us, so the pulses run one at a
* time instead of in a train.
xinjector in 0 injector q={charge_used * (1 - 0.8 * mode_used)} t0=100n

.control
set num_threads=1
* the charge leaves the DC circuit alone: find its operating point once, and
* let every pulse start Newton from it (scripts/op_reuse.py)
op
* reject an operating point far from idle
let idle_ma = -(i(vdd) + i(vddsh)) * 1000
print idle_ma
if idle_ma < 0.8 or idle_ma > 3
  echo "error: supply current at the operating point is far from idle"
  quit 3
end
wrnodev op.ic
shell python3 $ROOT/scripts/op_reuse.py run.sp op.ic op_again.sp
source op_again.sp
foreach charge 5f 10f 20f 50f 100f
  alterparam charge_used = $charge
  reset
  save v(so)
  tran 0.2n 400n 0 0.5n
  wrdata so_{$charge}.dat v(so)
end
.endc
.end
