GERCAP front-end power testbench
.param npz_used=40 mode_used=0 tpcode_used=3 idark_used=35n charge_used=0
.include $ROOT/benches/frontend_circuit.spice
xinjector in 0 injector q={charge_used} t0=100n

* average both supplies after settling, ibias included in the channel's
.control
set num_threads=1
save i(vdd) i(vddsh) v(vdd) v(vddsh)
tran 5n 2u 0 10n
* reject an operating point far from idle
let idle_ma = -(i(vdd)[0] + i(vddsh)[0]) * 1000
print idle_ma
if idle_ma < 0.8 or idle_ma > 3
  echo "error: supply current at the operating point is far from idle"
  quit 3
end
let channel_power = -v(vdd) * i(vdd)
let shaper_power = -v(vddsh) * i(vddsh)
meas tran channel_avg avg channel_power from=1u to=2u
meas tran shaper_avg avg shaper_power from=1u to=2u
let shaper_mw = shaper_avg * 1000
let frontend_mw = (channel_avg + shaper_avg) * 1000
print shaper_mw frontend_mw
.endc
.end
