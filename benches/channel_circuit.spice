* Whole channel circuit
.include $ROOT/spice/pz_array.spice
.include $ROOT/spice/gercap_analog.spice
.include $ROOT/spice/pz_decoder_cosim.spice
.include $ROOT/spice/gercap_channel.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/enable_count.spice

* whole channel from a supply ramp, N on the static pins
vdd vdd 0 pwl(0 0 1u {vdd})
ibias vdd ibias pwl(0 0 1u 10u)
xdut vdd 0 in out pz ibias n0 n1 n2 n3 n4 n5 gercap_channel
xpins n0 n1 n2 n3 n4 n5 vdd 0 code_pins npz={npz_used}
xdetector in 0 apd_detector cdet=3.7p idark=35n
xinjector in 0 injector q=50f t0=40u
vprobe pz load 0

* inject once start-up has settled
* The pulse comes 40 us after the supply ramp, and out's spread over the
* 10 us before it is printed, so a channel still settling shows. Points
* before 29 us are not kept.
.csparam idark_used=35n
.csparam enables_expected={max(0, min(30, floor(npz_used + 0.5) - 10))}
.control
set num_threads=1
let idark_na = idark_used * 1e9
print idark_na
save i(vprobe) v(out) v(enabled)
tran 1n 41.1u 29u 10n
* stop when the decoder did not drive N
let enables_driven = v(enabled)[length(v(enabled)) - 1]
print enables_driven
if abs(enables_driven - enables_expected) > 0.5
  echo "error: the decoder drove $&enables_driven enables, N asks for $&enables_expected"
  quit 3
end
meas tran out_high max v(out) from=30u to=39.9u
meas tran out_low min v(out) from=30u to=39.9u
let pre_pulse_mv = (out_high - out_low) * 1000
print pre_pulse_mv
wrdata ipz.dat i(vprobe)
.endc
