GERCAP noise testbench
.include $ROOT/spice/pz_array.spice
.include $ROOT/spice/gercap_analog.spice
.include $ROOT/benches/fixture.spice

* channel at N = 40, injection capacitor kept on its 50 Ohm source
vdd vdd 0 {vdd}
ibias vdd ibias 10u
xdut vdd 0 in out pz ibias en0 en1 en2 en3 en4 en5 en6 en7 en8 en9
+ en10 en11 en12 en13 en14 en15 en16 en17 en18 en19 en20 en21 en22 en23 en24
+ en25 en26 en27 en28 en29 gercap_analog
xcode en0 en1 en2 en3 en4 en5 en6 en7 en8 en9
+ en10 en11 en12 en13 en14 en15 en16 en17 en18 en19 en20 en21 en22 en23 en24
+ en25 en26 en27 en28 en29 vdd 0 thermometer npz=40
xdetector in 0 apd_detector cdet=3.7p idark=35n
xinjector in 0 injector q=0 t0=1u
xload pz 0 pz_load

* unit test current for the transimpedance
itest 0 in dc 0 ac 1

.csparam idark_used=35n
.control
set num_threads=1
let idark_na = idark_used * 1e9
print idark_na
noise v(out) itest dec 20 1k 10g
setplot noise1
wrdata onoise.dat onoise_spectrum
ac dec 20 1k 10g
wrdata zt.dat vm(out)
.endc
.end
