* Noise circuit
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
xdetector in 0 apd_detector cdet={cdet_used} idark=35n
xinjector in 0 injector q=0 t0=1u
xload pz 0 pz_load

* start the operating point from the bias's own solution
.nodeset v(xdut.vbp2)=0.22 v(xdut.vbp3)=0.34 v(xdut.vcas)=0.65 v(xdut.vbn6)=0.36
+ v(xdut.vref)=0.33 v(xdut.vgf)=0.2 v(out)=0.33 v(in)=0.29

* unit test current for the transimpedance
itest 0 in dc 0 ac 1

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
noise v(out) itest dec 20 1k 10g
setplot noise1
wrdata onoise.dat onoise_spectrum
ac dec 20 1k 10g
wrdata zt.dat v(out)
.endc
