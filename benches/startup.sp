GERCAP start-up testbench
.include $ROOT/spice/pz_array.spice
.include $ROOT/spice/gercap_analog.spice
.include $ROOT/spice/pz_decoder_cosim.spice
.include $ROOT/spice/gercap_channel.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/enable_count.spice

* supply and bias current ramp together in 1 us, N = 40 on the pins
vdd vdd 0 pwl(0 0 1u {vdd})
ibias vdd ibias pwl(0 0 1u 10u)
xdut vdd 0 in out pz ibias n0 n1 n2 n3 n4 n5 gercap_channel
xpins n0 n1 n2 n3 n4 n5 vdd 0 code_pins npz=40
xdetector in 0 apd_detector cdet=3.7p idark={idark}
xload pz 0 pz_load

.csparam idark_used={idark}
.csparam enables_expected=30
.control
set num_threads=1
let idark_na = idark_used * 1e9
print idark_na
save v(out) v(pz) v(enabled)
tran 20n 100u 0 100n
* count the enables that the decoder did not drive as N asks
let enables_driven = v(enabled)[length(v(enabled)) - 1]
let enables_missing = abs(enables_driven - enables_expected)
print enables_driven enables_missing
meas tran pz_highest max v(pz)
let pz_max_mv = pz_highest * 1000
print pz_max_mv
wrdata out.dat v(out)
wrdata pz.dat v(pz)
.endc
.end
