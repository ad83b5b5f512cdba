GERCAP rest level of so, one operating point
.param npz_used=25 mode_used=0 tpcode_used=3 idark_used=35n charge_used=0
.include $ROOT/benches/frontend_circuit.spice
xinjector in 0 injector q={charge_used} t0=100n

* rest of so at N = 25, 35 nA and PET
.control
set num_threads=1
op
* reject an operating point far from idle
let idle_ma = -(i(vdd) + i(vddsh)) * 1000
print idle_ma
if idle_ma < 0.8 or idle_ma > 3
  echo "error: supply current at the operating point is far from idle"
  quit 3
end
let so_rest_mv = v(so) * 1000
let s1_rest_mv = v(xshaper.s1) * 1000
print so_rest_mv s1_rest_mv
.endc
.end
