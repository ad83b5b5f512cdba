* Pole-zero decoder co-simulation model

.subckt pz_decoder n0 n1 n2 n3 n4 n5
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9
+ en10 en11 en12 en13 en14 en15 en16 en17 en18 en19
+ en20 en21 en22 en23 en24 en25 en26 en27 en28 en29
+ vdd vss

* Set the input threshold at half supply
Emid mid vss vdd vss 0.5

* Convert the code pins
Acode [%vd(n5 mid) %vd(n4 mid) %vd(n3 mid) %vd(n2 mid) %vd(n1 mid) %vd(n0 mid)]
+ [d5 d4 d3 d2 d1 d0] pz_code_in
.model pz_code_in adc_bridge in_low=0 in_high=0

* Run the decoder in Icarus
* The Icarus shim maps the first node of a d_cosim vector to the most
* significant bit of the Verilog port, so both vectors run from the top bit
* down. Outputs start low and settle about 2 ns into a transient, so an
* operating point, AC or noise analysis sees every enable low. Only one
* instance and one analysis can be run in each ngspice process, because
* libvvp cannot be loaded twice.
Adecode [d5 d4 d3 d2 d1 d0]
+ [q29 q28 q27 q26 q25 q24 q23 q22 q21 q20
+ q19 q18 q17 q16 q15 q14 q13 q12 q11 q10
+ q9 q8 q7 q6 q5 q4 q3 q2 q1 q0] pz_logic
.model pz_logic d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/logic/pz_decoder.vvp"]

* Convert the enables to unit levels
Aenable [q0 q1 q2 q3 q4 q5 q6 q7 q8 q9
+ q10 q11 q12 q13 q14 q15 q16 q17 q18 q19
+ q20 q21 q22 q23 q24 q25 q26 q27 q28 q29]
+ [u0 u1 u2 u3 u4 u5 u6 u7 u8 u9
+ u10 u11 u12 u13 u14 u15 u16 u17 u18 u19
+ u20 u21 u22 u23 u24 u25 u26 u27 u28 u29] pz_enable_out
.model pz_enable_out dac_bridge out_low=0 out_high=1

* Scale the enables to the supply
Ben0 en0 vss v=v(u0) * v(vdd, vss)
Ben1 en1 vss v=v(u1) * v(vdd, vss)
Ben2 en2 vss v=v(u2) * v(vdd, vss)
Ben3 en3 vss v=v(u3) * v(vdd, vss)
Ben4 en4 vss v=v(u4) * v(vdd, vss)
Ben5 en5 vss v=v(u5) * v(vdd, vss)
Ben6 en6 vss v=v(u6) * v(vdd, vss)
Ben7 en7 vss v=v(u7) * v(vdd, vss)
Ben8 en8 vss v=v(u8) * v(vdd, vss)
Ben9 en9 vss v=v(u9) * v(vdd, vss)
Ben10 en10 vss v=v(u10) * v(vdd, vss)
Ben11 en11 vss v=v(u11) * v(vdd, vss)
Ben12 en12 vss v=v(u12) * v(vdd, vss)
Ben13 en13 vss v=v(u13) * v(vdd, vss)
Ben14 en14 vss v=v(u14) * v(vdd, vss)
Ben15 en15 vss v=v(u15) * v(vdd, vss)
Ben16 en16 vss v=v(u16) * v(vdd, vss)
Ben17 en17 vss v=v(u17) * v(vdd, vss)
Ben18 en18 vss v=v(u18) * v(vdd, vss)
Ben19 en19 vss v=v(u19) * v(vdd, vss)
Ben20 en20 vss v=v(u20) * v(vdd, vss)
Ben21 en21 vss v=v(u21) * v(vdd, vss)
Ben22 en22 vss v=v(u22) * v(vdd, vss)
Ben23 en23 vss v=v(u23) * v(vdd, vss)
Ben24 en24 vss v=v(u24) * v(vdd, vss)
Ben25 en25 vss v=v(u25) * v(vdd, vss)
Ben26 en26 vss v=v(u26) * v(vdd, vss)
Ben27 en27 vss v=v(u27) * v(vdd, vss)
Ben28 en28 vss v=v(u28) * v(vdd, vss)
Ben29 en29 vss v=v(u29) * v(vdd, vss)

.ends pz_decoder
