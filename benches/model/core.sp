GERCAP model block run: csa_core with its bias, servo and load
.include $ROOT/spice/pz_array.spice
.include $ROOT/benches/fixture.spice

* blocks joined in the deck, N units into the 2 kOhm load
vdd vdd 0 {vdd}
ibias vdd ibias 10u
xbias vdd 0 ibias vbp2 vbp3 vcas vbn6 vref vbp csa_bias
xcore vdd 0 in out vgf vbp2 vbp3 vcas vbn6 csa_core
xservo vdd 0 out vref vgf vbp dark_servo
xarray vdd 0 out vgf pz en0 en1 en2 en3 en4 en5 en6 en7 en8 en9
+ en10 en11 en12 en13 en14 en15 en16 en17 en18 en19 en20 en21 en22 en23 en24
+ en25 en26 en27 en28 en29 pz_array
xcode en0 en1 en2 en3 en4 en5 en6 en7 en8 en9
+ en10 en11 en12 en13 en14 en15 en16 en17 en18 en19 en20 en21 en22 en23 en24
+ en25 en26 en27 en28 en29 vdd 0 thermometer npz={npz}
xload pz 0 pz_load
cwire_vgf vgf 0 0.5p
xdetector in 0 apd_detector cdet=3.7p idark={idark}
xinjector in 0 injector q={charge} t0=100n

.nodeset v(vbp2)=0.22 v(vbp3)=0.34 v(vcas)=0.65 v(vbn6)=0.36
+ v(vref)=0.33 v(vgf)=0.2 v(out)=0.33 v(in)=0.29

* operating point, then the step at out
.control
set num_threads=1
op
let idle_ma = -i(vdd) * 1000
print idle_ma
if idle_ma < 0.8 or idle_ma > 2.5
  echo "error: supply current at the operating point is far from idle"
  quit 3
end
let out_v = v(out)
let in_v = v(in)
let vgf_v = v(vgf)
let pz_v = v(pz)
print out_v in_v vgf_v pz_v
save v(out) v(vgf)
tran 0.2n 300n 0 0.5n
wrdata out.dat v(out) v(vgf)
.endc
.end
