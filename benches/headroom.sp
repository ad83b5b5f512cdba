GERCAP shaper headroom testbench
.param npz_used=40 mode_used=0 tpcode_used=3 idark_used=60n charge_used=100f
.include $ROOT/benches/frontend_circuit.spice
xinjector in 0 injector q={charge_used} t0=100n

* 100 fC at N = 40 and 60 nA in PET
.control
set num_threads=1
op
* print each unit's source-drain voltage at rest
let unit = 0
let unit_vsd_min_mv = 1000
while unit < 40
  let vsd = (v(out) - v(xdut.xarray.drain{$&unit})) * 1000
  echo "unit $&unit source-drain $&vsd mV"
  if vsd < unit_vsd_min_mv
    let unit_vsd_min_mv = vsd
  end
  let unit = unit + 1
end
print unit_vsd_min_mv
let s1_rest_mv = v(xshaper.s1) * 1000
print s1_rest_mv
set s1_rest = $&s1_rest_mv
save v(out) v(pz) v(xshaper.s1) i(vdd) i(vddsh)
tran 0.2n 2u 0 1n
* reject an operating point far from idle
let idle_ma = -(i(vdd)[0] + i(vddsh)[0]) * 1000
print idle_ma
if idle_ma < 0.8 or idle_ma > 3
  echo "error: supply current at the operating point is far from idle"
  quit 3
end
let margin = v(out) - v(pz)
meas tran pz_margin min margin
meas tran s1_lowest min v(xshaper.s1)
meas tran s1_highest max v(xshaper.s1)
let pz_margin_mv = pz_margin * 1000
let s1_low_mv = s1_lowest * 1000
let s1_above_rest_mv = s1_highest * 1000 - $s1_rest
print pz_margin_mv s1_low_mv s1_above_rest_mv
.endc
.end
