v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -400 -360 0 0 {name=p_vss lab=vss}
C {devices/ipin.sym} -400 -320 0 0 {name=p_ibias lab=ibias}
C {devices/opin.sym} -400 -280 0 0 {name=p_iint lab=iint}
C {devices/opin.sym} -400 -240 0 0 {name=p_ibase lab=ibase}
C {devices/opin.sym} -400 -200 0 0 {name=p_ishape lab=ishape}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MBS l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=pg}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {copy of the channel's ibias diode, 10 uA; only its gate hangs on ibias} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=MPD l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 400 0 0 0 {name=l6 lab=pg}
C {devices/lab_pin.sym} 440 30 0 1 {name=l7 lab=pg}
C {devices/lab_pin.sym} 440 0 0 1 {name=l8 lab=vdd}
T {PMOS diode, 10 uA at about 0.15 V of overdrive} 480 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=MPI l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 820 0 0 0 {name=l10 lab=pg}
C {devices/lab_pin.sym} 860 30 0 1 {name=l11 lab=iint}
C {devices/lab_pin.sym} 860 0 0 1 {name=l12 lab=vdd}
T {10 uA into sh_int} 900 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MPB l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} -20 200 0 0 {name=l14 lab=pg}
C {devices/lab_pin.sym} 20 230 0 1 {name=l15 lab=ibase}
C {devices/lab_pin.sym} 20 200 0 1 {name=l16 lab=vdd}
T {10 uA into sh_baseline} 60 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 200 0 0 {name=MPS l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 170 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 400 200 0 0 {name=l18 lab=pg}
C {devices/lab_pin.sym} 440 230 0 1 {name=l19 lab=ishape}
C {devices/lab_pin.sym} 440 200 0 1 {name=l20 lab=vdd}
T {10 uA into sh_shape} 480 180 0 0 0.2 0.2 {}
