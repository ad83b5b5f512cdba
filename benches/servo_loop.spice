* Servo loop opened at the servo output
.include $ROOT/spice/pz_array.spice
.include $ROOT/benches/fixture.spice

* channel opened at the servo output
* The servo drives a, Mf and the pole-zero units take their gate from b.
vdd vdd 0 {vdd}
ibias vdd ibias 10u
xbias vdd 0 ibias vbp2 vbp3 vcas vbn6 vref vbp csa_bias
xcore vdd 0 in out b vbp2 vbp3 vcas vbn6 csa_core
xservo vdd 0 out vref a vbp dark_servo
xarray vdd 0 out b pz en0 en1 en2 en3 en4 en5 en6 en7 en8 en9
+ en10 en11 en12 en13 en14 en15 en16 en17 en18 en19 en20 en21 en22 en23 en24
+ en25 en26 en27 en28 en29 pz_array
xcode en0 en1 en2 en3 en4 en5 en6 en7 en8 en9
+ en10 en11 en12 en13 en14 en15 en16 en17 en18 en19 en20 en21 en22 en23 en24
+ en25 en26 en27 en28 en29 vdd 0 thermometer npz={npz_used}
xload pz 0 pz_load
cwire_vgf b 0 0.5p

* detector and injection capacitor, dark current from the row
xdetector in 0 apd_detector cdet=3.7p idark={idark}
xinjector in 0 injector q=0 t0=1u

* start the operating point from the bias's own solution
.nodeset v(vbp2)=0.22 v(vbp3)=0.34 v(vcas)=0.65 v(vbn6)=0.36 v(vref)=0.33 v(in)=0.29

* double injection at the break
.param inject_v=1 inject_i=0
vinject b a dc 0 ac {inject_v}
iinject 0 a dc 0 ac {inject_i}

.csparam idark_used={idark}
.control
set num_threads=1
let idark_na = idark_used * 1e9
print idark_na
op
* reject an operating point far from idle
let idle_ma = -i(vdd) * 1000
print idle_ma
if idle_ma < 0.8 or idle_ma > 2.5
  echo "error: supply current at the operating point is far from idle"
  quit 3
end
let vgf_mv = v(a) * 1000
let mf_vsd_mv = (v(out) - v(in)) * 1000
print vgf_mv mf_vsd_mv
ac dec 40 10 100meg
wrdata tian_v.dat v(a) v(b)
alterparam inject_v=0
alterparam inject_i=1
reset
ac dec 40 10 100meg
wrdata tian_i.dat i(vinject)
.endc
