GERCAP model block run: pz_array with its load
.include $ROOT/spice/pz_array.spice
.include $ROOT/benches/fixture.spice

* out driven at the core's level, vgf moving with out as in the core run
vdd vdd 0 {vdd}
vout out 0 {out_v} ac 1
egate vgf 0 vol='{vgf_v} + {couple} * (v(out) - {out_v})'
xarray vdd 0 out vgf pz en0 en1 en2 en3 en4 en5 en6 en7 en8 en9
+ en10 en11 en12 en13 en14 en15 en16 en17 en18 en19 en20 en21 en22 en23 en24
+ en25 en26 en27 en28 en29 pz_array
xcode en0 en1 en2 en3 en4 en5 en6 en7 en8 en9
+ en10 en11 en12 en13 en14 en15 en16 en17 en18 en19 en20 en21 en22 en23 en24
+ en25 en26 en27 en28 en29 vdd 0 thermometer npz={npz}
vprobe pz load 0
xload load 0 pz_load

.control
set num_threads=1
op
let load_ohm = v(pz) / i(vprobe)
print load_ohm
ac dec 10 100k 300meg
wrdata array_ac.dat v(pz) v(xarray.bus)
.endc
.end
