* gercap_analog

.subckt gercap_analog vdd vss in out pz ibias en0 en1 en2 en3 en4 en5 en6 en7
+ en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 en18 en19 en20 en21 en22
+ en23 en24 en25 en26 en27 en28 en29
xbias vdd vss ibias vbp2 vbp3 vcas vbn6 vref vbp csa_bias
xcore vdd vss in out vgf vbp2 vbp3 vcas vbn6 csa_core
xservo vdd vss out vref vgf vbp dark_servo
xarray vdd vss out vgf pz en0 en1 en2 en3 en4 en5 en6 en7 en8 en9
+ en10 en11 en12 en13 en14 en15 en16 en17 en18 en19 en20 en21 en22 en23 en24
+ en25 en26 en27 en28 en29 pz_array

* estimated wire load of the servo output
cwire_vgf vgf vss 0.5p
.ends gercap_analog
