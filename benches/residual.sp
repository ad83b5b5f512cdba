GERCAP pole-zero residual testbench
.include $ROOT/spice/pz_array.spice
.include $ROOT/spice/gercap_analog.spice
.include $ROOT/benches/fixture.spice

* 50 fC, N and dark current from the row
vdd vdd 0 {vdd}
ibias vdd ibias 10u
xdut vdd 0 in out pz ibias en0 en1 en2 en3 en4 en5 en6 en7 en8 en9
+ en10 en11 en12 en13 en14 en15 en16 en17 en18 en19 en20 en21 en22 en23 en24
+ en25 en26 en27 en28 en29 gercap_analog
xcode en0 en1 en2 en3 en4 en5 en6 en7 en8 en9
+ en10 en11 en12 en13 en14 en15 en16 en17 en18 en19 en20 en21 en22 en23 en24
+ en25 en26 en27 en28 en29 vdd 0 thermometer npz={npz}
xdetector in 0 apd_detector cdet=3.7p idark={idark}
xinjector in 0 injector q=50f t0=20n
xload pz 0 pz_load

* run from the operating point and stop 1.1 us after the pulse
.csparam idark_used={idark}
.control
set num_threads=1
let idark_na = idark_used * 1e9
print idark_na
save v(pz)
tran 1n 1.12u 0 2n
wrdata pz.dat v(pz)
.endc
.end
