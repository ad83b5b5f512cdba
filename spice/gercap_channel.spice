* gercap_channel

.subckt gercap_channel vdd vss in out pz ibias n0 n1 n2 n3 n4 n5
xanalog vdd vss in out pz ibias en0 en1 en2 en3 en4 en5 en6 en7 en8 en9
+ en10 en11 en12 en13 en14 en15 en16 en17 en18 en19 en20 en21 en22 en23 en24
+ en25 en26 en27 en28 en29 gercap_analog
xdecoder n0 n1 n2 n3 n4 n5 en0 en1 en2 en3 en4 en5 en6 en7 en8 en9
+ en10 en11 en12 en13 en14 en15 en16 en17 en18 en19 en20 en21 en22 en23 en24
+ en25 en26 en27 en28 en29 vdd vss pz_decoder
.ends gercap_channel
