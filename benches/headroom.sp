GERCAP shaper headroom testbench
.param npz_used=40 mode_used={mode} tpcode_used=3 idark_used=60n
.param charge_used={mode > 0.5 ? 20e-15 : 100e-15}
.include $ROOT/benches/frontend_circuit.spice
xinjector in 0 injector q={charge_used} t0=100n

* full scale at N = 40 and 60 nA: 100 fC in PET, 20 fC in CT
.control
set num_threads=1

* take every level at rest from the transient's first point
save v(out) v(pz) v(so) v(xshaper.s1) i(vdd) i(vddsh)
let unit = 0
while unit < 40
  save v(xdut.xarray.drain{$&unit})
  let unit = unit + 1
end
tran 0.2n 2u 0 1n

* reject an operating point far from idle
let idle_ma = -(i(vdd)[0] + i(vddsh)[0]) * 1000
print idle_ma
if idle_ma < 0.8 or idle_ma > 3
  echo "error: supply current at the operating point is far from idle"
  quit 3
end

* print each unit's source-drain voltage at rest
let unit = 0
let unit_vsd_min_mv = 1000
while unit < 40
  let vsd = (v(out)[0] - v(xdut.xarray.drain{$&unit})[0]) * 1000
  echo "unit $&unit source-drain $&vsd mV"
  if vsd < unit_vsd_min_mv
    let unit_vsd_min_mv = vsd
  end
  let unit = unit + 1
end
print unit_vsd_min_mv
let s1_rest_mv = v(xshaper.s1)[0] * 1000
print s1_rest_mv
set s1_rest = $&s1_rest_mv
let so_rest_mv = v(so)[0] * 1000
set so_rest = $&so_rest_mv

let margin = v(out) - v(pz)
meas tran pz_margin min margin
meas tran s1_lowest min v(xshaper.s1)
meas tran s1_highest max v(xshaper.s1)
meas tran so_highest max v(so)
let pz_margin_mv = pz_margin * 1000
let s1_low_mv = s1_lowest * 1000
let s1_above_rest_mv = s1_highest * 1000 - $s1_rest
let so_high_mv = so_highest * 1000
let so_swing_mv = so_highest * 1000 - $so_rest
print pz_margin_mv s1_low_mv s1_above_rest_mv so_high_mv so_swing_mv
.endc
.end
