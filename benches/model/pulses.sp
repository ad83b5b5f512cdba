GERCAP model check: whole channel with a list of pulses
.include $ROOT/spice/pz_array.spice
.include $ROOT/spice/gercap_analog.spice
.include $ROOT/spice/pz_decoder_cosim.spice
.include $ROOT/spice/gercap_channel.spice
.include $ROOT/benches/fixture.spice

* whole channel from its operating point at N = 10
vdd vdd 0 {vdd}
ibias vdd ibias 10u
xdut vdd 0 in out pz ibias n0 n1 n2 n3 n4 n5 gercap_channel
xpins n0 n1 n2 n3 n4 n5 vdd 0 code_pins npz={npz}
xdetector in 0 apd_detector cdet=3.7p idark={idark}
xload pz 0 pz_load

* every pulse through the one 1 pF injection capacitor
vstep step 0 pwl({steps})
rsource step drive 50
cinject drive in 1p

.nodeset v(xdut.xanalog.vbp2)=0.22 v(xdut.xanalog.vbp3)=0.34
+ v(xdut.xanalog.vcas)=0.65 v(xdut.xanalog.vbn6)=0.36 v(xdut.xanalog.vref)=0.33
+ v(xdut.xanalog.vgf)=0.2 v(out)=0.33 v(in)=0.29

.control
set num_threads=1
save v(out) v(pz) v(xdut.xanalog.vgf) i(vdd)
tran 0.5n {stop} 0 {max_step}
let idle_ma = -i(vdd)[0] * 1000
print idle_ma
if idle_ma < 0.8 or idle_ma > 2.5
  echo "error: supply current at the operating point is far from idle"
  quit 3
end
wrdata pulses.dat v(out) v(pz) v(xdut.xanalog.vgf)
.endc
.end
