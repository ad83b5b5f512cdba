* Whole channel circuit
.include $ROOT/spice/pz_array.spice
.include $ROOT/spice/gercap_analog.spice
.include $ROOT/spice/pz_decoder_cosim.spice
.include $ROOT/spice/gercap_channel.spice
.include $ROOT/benches/fixture.spice

* whole channel with its decoder, N on the static pins
vdd vdd 0 {vdd}
ibias vdd ibias 10u
xdut vdd 0 in out pz ibias n0 n1 n2 n3 n4 n5 gercap_channel
xpins n0 n1 n2 n3 n4 n5 vdd 0 code_pins npz={npz_used}
xdetector in 0 apd_detector cdet=3.7p idark=35n
xinjector in 0 injector q=50f t0=1.2u
vprobe pz load 0

* inject after the units switched in by the decoder have settled
* The decoder's enables rise 2 ns into the transient, and the units they
* connect discharge into pz for a few hundred nanoseconds.
.csparam idark_used=35n
.control
set num_threads=1
let idark_na = idark_used * 1e9
print idark_na
save i(vprobe)
tran 1n 2.3u 0 2n
wrdata ipz.dat i(vprobe)
.endc
