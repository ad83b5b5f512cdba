GERCAP model comparison: whole channel with its decoder
.include $ROOT/spice/pz_array.spice
.include $ROOT/spice/gercap_analog.spice
.include $ROOT/spice/pz_decoder_cosim.spice
.include $ROOT/spice/gercap_channel.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/enable_count.spice

* whole channel from its operating point, N on the static pins
* The decoder's outputs start low, which is its settled state for N = 10,
* so this run needs no supply ramp.
vdd vdd 0 {vdd}
ibias vdd ibias 10u
xdut vdd 0 in out pz ibias n0 n1 n2 n3 n4 n5 gercap_channel
xpins n0 n1 n2 n3 n4 n5 vdd 0 code_pins npz={npz}
xdetector in 0 apd_detector cdet=3.7p idark={idark}
xinjector in 0 injector q={charge} t0=100n
xload pz 0 pz_load

.nodeset v(xdut.xanalog.vbp2)=0.22 v(xdut.xanalog.vbp3)=0.34
+ v(xdut.xanalog.vcas)=0.65 v(xdut.xanalog.vbn6)=0.36 v(xdut.xanalog.vref)=0.33
+ v(xdut.xanalog.vgf)=0.2 v(out)=0.33 v(in)=0.29

.csparam enables_expected={max(0, min(30, floor(npz + 0.5) - 10))}
.control
set num_threads=1
save v(pz) i(vdd) v(enabled)
tran 0.2n 400n 0 0.5n
let idle_ma = -i(vdd)[0] * 1000
print idle_ma
if idle_ma < 0.8 or idle_ma > 2.5
  echo "error: supply current at the operating point is far from idle"
  quit 3
end
* stop when the decoder did not drive N
let enables_driven = v(enabled)[length(v(enabled)) - 1]
print enables_driven
if abs(enables_driven - enables_expected) > 0.5
  echo "error: the decoder drove $&enables_driven enables, N asks for $&enables_expected"
  quit 3
end
wrdata pz.dat v(pz)
.endc
.end
