v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -400 -360 0 0 {name=p_vss lab=vss}
C {devices/iopin.sym} -400 -320 0 0 {name=p_d lab=d}
C {devices/iopin.sym} -400 -280 0 0 {name=p_pz lab=pz}
C {devices/ipin.sym} -400 -240 0 0 {name=p_en lab=en}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=enb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {buffer: two inverters, en high turns the unit on} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=MP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 400 0 0 0 {name=l6 lab=en}
C {devices/lab_pin.sym} 440 30 0 1 {name=l7 lab=enb}
C {devices/lab_pin.sym} 440 0 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=MN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l9 lab=gate}
C {devices/lab_pin.sym} 820 0 0 0 {name=l10 lab=enb}
C {devices/lab_pin.sym} 860 30 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 860 0 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} -20 200 0 0 {name=l14 lab=enb}
C {devices/lab_pin.sym} 20 230 0 1 {name=l15 lab=gate}
C {devices/lab_pin.sym} 20 200 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 200 0 0 {name=MS l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 170 0 1 {name=l17 lab=d}
C {devices/lab_pin.sym} 400 200 0 0 {name=l18 lab=gate}
C {devices/lab_pin.sym} 440 230 0 1 {name=l19 lab=pz}
C {devices/lab_pin.sym} 440 200 0 1 {name=l20 lab=vss}
T {about 300 Ohm on: 0.3 ns against 1 pF} 480 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 200 0 0 {name=MD l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 170 0 1 {name=l21 lab=dummy}
C {devices/lab_pin.sym} 820 200 0 0 {name=l22 lab=enb}
C {devices/lab_pin.sym} 860 230 0 1 {name=l23 lab=pz}
C {devices/lab_pin.sym} 860 200 0 1 {name=l24 lab=vss}
T {same as MS, so the dummy sees the switch resistance that Cf sees, driven by enb to be on while the unit is off} 900 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=CD model=cap_cmim w=26.4e-6 l=26.4e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 370 0 0 {name=l25 lab=dummy}
C {devices/lab_pin.sym} 0 430 0 0 {name=l26 lab=vss}
T {1.05 pF dummy, bottom plate on vss: an off unit loads the bus as an on unit's Cf does (1.03 pF fitted), so the bus holds 40 units at every N} 60 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 400 0 0 {name=MDC l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 370 0 1 {name=l27 lab=dummy}
C {devices/lab_pin.sym} 400 400 0 0 {name=l28 lab=gate}
C {devices/lab_pin.sym} 440 430 0 1 {name=l29 lab=vss}
C {devices/lab_pin.sym} 440 400 0 1 {name=l30 lab=vss}
T {clamps the dummy to vss while the unit is on: a floating dummy left the operating point without a solution at N above 10} 480 380 0 0 0.2 0.2 {}
