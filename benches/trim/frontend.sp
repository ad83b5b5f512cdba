GERCAP trim search: front end at one code
.param npz_used=25 mode_used={mode} tpcode_used={tpcode} idark_used=35n
.include $ROOT/benches/frontend_circuit.spice
xinjector in 0 injector q={charge} t0=100n

* 20 fC at N = 25 from the operating point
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
wrdata so.dat v(so)
.endc
.end
