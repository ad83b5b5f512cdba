GERCAP chain noise testbench
.param npz_used={npz} mode_used={mode} tpcode_used=3 idark_used=35n charge_used=5f
.include $ROOT/benches/frontend_circuit.spice
xinjector in 0 injector q={charge_used} t0=100n

* unit test current for the noise analysis
itest 0 in dc 0 ac 1

* integrate the noise at so, then the response to 5 fC
* KLU is left off, because it breaks .noise.
.control
set num_threads=1

* take the pulse first, whose first point also gives the idle current
save v(so) i(vdd) i(vddsh)
tran 0.2n 400n 0 0.5n
let idle_ma = -(i(vdd)[0] + i(vddsh)[0]) * 1000
print idle_ma
if idle_ma < 0.8 or idle_ma > 3
  echo "error: supply current at the operating point is far from idle"
  quit 3
end
wrdata so.dat v(so)

* drop the saves, so that the noise run keeps every contributor
delete all
noise v(so) itest dec 20 1k 10g 1
setplot noise2
print all > noise.txt
.endc
.end
