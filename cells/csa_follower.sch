v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -400 -360 0 0 {name=p_vss lab=vss}
C {devices/ipin.sym} -400 -320 0 0 {name=p_x lab=x}
C {devices/opin.sym} -400 -280 0 0 {name=p_out lab=out}
C {devices/ipin.sym} -400 -240 0 0 {name=p_vbn6 lab=vbn6}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M5 l=0.5u w=300u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=x}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=out}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {weak inversion at 0.25 mA: Vgs near 0.27 V keeps X low} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=M6 l=0.5u w=100u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l5 lab=out}
C {devices/lab_pin.sym} 400 0 0 0 {name=l6 lab=vbn6}
C {devices/lab_pin.sym} 440 30 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 440 0 0 1 {name=l8 lab=vss}
T {sink: 0.25 mA, 25 bias units, drives 40 pF through a 50 Ohm pz load} 480 -20 0 0 0.2 0.2 {}
