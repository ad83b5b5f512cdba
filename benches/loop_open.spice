* Opened CSA loop
.include $ROOT/build/xschem/csa_core_open.spice
.include $ROOT/spice/pz_array.spice
.include $ROOT/benches/fixture.spice

* channel built from its blocks, opened between follower and feedback unit
* The follower drives a, the feedback unit hangs on b. Everything else that
* out loads stays on the follower side.
vdd vdd 0 {vdd}
ibias vdd ibias 10u
xbias vdd 0 ibias vbp2 vbp3 vcas vbn6 vref vbp csa_bias
xcore vdd 0 in a vgf vbp2 vbp3 vcas vbn6 b csa_core_open
xservo vdd 0 a vref vgf vbp dark_servo
xarray vdd 0 a vgf pz en0 en1 en2 en3 en4 en5 en6 en7 en8 en9
+ en10 en11 en12 en13 en14 en15 en16 en17 en18 en19 en20 en21 en22 en23 en24
+ en25 en26 en27 en28 en29 pz_array
xcode en0 en1 en2 en3 en4 en5 en6 en7 en8 en9
+ en10 en11 en12 en13 en14 en15 en16 en17 en18 en19 en20 en21 en22 en23 en24
+ en25 en26 en27 en28 en29 vdd 0 thermometer npz={npz_used}

* estimated wire loads of the schematic core and gercap_analog
cwire_in in 0 0.2p
cwire_x xcore.x 0 0.1p
cwire_a a 0 0.3p
cwire_vgf vgf 0 0.5p

* detector without the injection capacitor, the worst case
xdetector in 0 apd_detector cdet={cdet_used} idark=35n

* start the operating point from the bias's own solution
.nodeset v(vbp2)=0.22 v(vbp3)=0.34 v(vcas)=0.65 v(vbn6)=0.36 v(vref)=0.33 v(in)=0.29

* double injection at the break
.param inject_v=1 inject_i=0
vinject b a dc 0 ac {inject_v}
iinject 0 a dc 0 ac {inject_i}

.csparam idark_used=35n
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
ac dec 40 10k 1g
wrdata tian_v.dat v(a) v(b)
alterparam inject_v=0
alterparam inject_i=1
reset
ac dec 40 10k 1g
wrdata tian_i.dat i(vinject)
.endc
