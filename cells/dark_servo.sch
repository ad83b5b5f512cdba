v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -400 -360 0 0 {name=p_vss lab=vss}
C {devices/ipin.sym} -400 -320 0 0 {name=p_out lab=out}
C {devices/ipin.sym} -400 -280 0 0 {name=p_vref lab=vref}
C {devices/opin.sym} -400 -240 0 0 {name=p_vgf lab=vgf}
C {devices/ipin.sym} -400 -200 0 0 {name=p_vbp lab=vbp}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MT l=25u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=vbp}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=tail}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {tail about 100 nA} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=MA l=2u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l5 lab=tail}
C {devices/lab_pin.sym} 400 0 0 0 {name=l6 lab=vref}
C {devices/lab_pin.sym} 440 30 0 1 {name=l7 lab=da}
C {devices/lab_pin.sym} 440 0 0 1 {name=l8 lab=tail}
T {PMOS pair in weak inversion, n-well on the tail: fits 0.3 to 0.5 V input} 480 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=MB l=2u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l9 lab=tail}
C {devices/lab_pin.sym} 820 0 0 0 {name=l10 lab=out}
C {devices/lab_pin.sym} 860 30 0 1 {name=l11 lab=vgf}
C {devices/lab_pin.sym} 860 0 0 1 {name=l12 lab=tail}
T {out above vref pulls vgf down} 900 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MNA l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l13 lab=da}
C {devices/lab_pin.sym} -20 200 0 0 {name=l14 lab=da}
C {devices/lab_pin.sym} 20 230 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 20 200 0 1 {name=l16 lab=vss}
T {mirror load} 60 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 200 0 0 {name=MNB l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 170 0 1 {name=l17 lab=vgf}
C {devices/lab_pin.sym} 400 200 0 0 {name=l18 lab=da}
C {devices/lab_pin.sym} 440 230 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 440 200 0 1 {name=l20 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 840 200 0 0 {name=CI model=cap_cmim w=63e-6 l=63e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 170 0 0 {name=l21 lab=vgf}
C {devices/lab_pin.sym} 840 230 0 0 {name=l22 lab=vss}
T {6 pF integrator: servo crossover near 30 kHz, below the Mf pole} 900 180 0 0 0.2 0.2 {}
