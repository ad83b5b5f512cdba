GERCAP front-end start-up testbench
.include $ROOT/spice/pz_array.spice
.include $ROOT/spice/gercap_analog.spice
.include $ROOT/spice/pz_decoder_cosim.spice
.include $ROOT/spice/gercap_channel.spice
.include $ROOT/spice/gercap_shaper.spice
.include $ROOT/spice/gercap_frontend.spice
.include $ROOT/benches/fixture.spice

* supply and bias current ramp together in 1 us, N = 40, CT mode
vdd vdd 0 pwl(0 0 1u {vdd})
ibias vdd ibias pwl(0 0 1u 10u)
xdut vdd 0 in out pz so ibias n0 n1 n2 n3 n4 n5 tp0 tp1 tp2 mode gercap_frontend
xpins n0 n1 n2 n3 n4 n5 vdd 0 code_pins npz=40
xshaperpins tp0 tp1 tp2 mode vdd 0 shaper_pins tpcode=3 ct=1
xdetector in 0 apd_detector cdet=3.7p idark={idark}
xsoload so 0 so_load

.csparam idark_used={idark}
.control
set num_threads=1
let idark_na = idark_used * 1e9
print idark_na
save v(so) v(pz) v(xdut.xchannel.en0) v(xdut.xchannel.en29)
tran 20n 100u 0 100n
* stop when the decoder did not drive N = 40
* The code is a thermometer, so its first and last enables high mean all 30.
let last = length(v(so)) - 1
let first_enable = v(xdut.xchannel.en0)[last]
let last_enable = v(xdut.xchannel.en29)[last]
print first_enable last_enable
if first_enable < 0.6 or last_enable < 0.6
  echo "error: the decoder did not drive the enables of N = 40"
  quit 3
end
meas tran so_highest max v(so)
meas tran so_end find v(so) at=100u
meas tran so_before find v(so) at=90u
meas tran pz_highest max v(pz)
* so is taken against its level at 100 us, which still drifts while the
* baseline loop slews, so the drift over the last 10 us is printed with it.
let so_over_rest_mv = (so_highest - so_end) * 1000
let so_drift_mv = (so_end - so_before) * 1000
let so_max_mv = so_highest * 1000
let pz_max_mv = pz_highest * 1000
print so_over_rest_mv so_drift_mv so_max_mv pz_max_mv
.endc
.end
