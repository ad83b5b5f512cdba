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
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MR l=0.3u w=60u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l100 lab=vref}
C {devices/lab_pin.sym} -20 0 0 0 {name=l101 lab=vgf}
C {devices/lab_pin.sym} 20 30 0 1 {name=l102 lab=rd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l103 lab=vref}
T {copy of Mf at the servo target, saturated: carries the dark current times 1.2} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=MRN l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l104 lab=rd}
C {devices/lab_pin.sym} 400 0 0 0 {name=l105 lab=rd}
C {devices/lab_pin.sym} 440 30 0 1 {name=l106 lab=vss}
C {devices/lab_pin.sym} 440 0 0 1 {name=l107 lab=vss}
T {replica current in} 480 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=MRM l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l108 lab=tp}
C {devices/lab_pin.sym} 820 0 0 0 {name=l109 lab=rd}
C {devices/lab_pin.sym} 860 30 0 1 {name=l110 lab=vss}
C {devices/lab_pin.sym} 860 0 0 1 {name=l111 lab=vss}
T {1:1} 900 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MTD l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l112 lab=vdd}
C {devices/lab_pin.sym} -20 200 0 0 {name=l113 lab=tp}
C {devices/lab_pin.sym} 20 230 0 1 {name=l114 lab=tp}
C {devices/lab_pin.sym} 20 200 0 1 {name=l115 lab=vdd}
T {tail mirror in} 60 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 200 0 0 {name=MT l=4u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 170 0 1 {name=l116 lab=ts}
C {devices/lab_pin.sym} 400 200 0 0 {name=l117 lab=tp}
C {devices/lab_pin.sym} 440 230 0 1 {name=l118 lab=tail}
C {devices/lab_pin.sym} 440 200 0 1 {name=l119 lab=vdd}
T {tail 12 times the replica: gm and Mf's pole both follow the dark current} 480 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 200 0 0 {name=ML l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 170 0 1 {name=l120 lab=vdd}
C {devices/lab_pin.sym} 820 200 0 0 {name=l121 lab=vbp}
C {devices/lab_pin.sym} 860 230 0 1 {name=l122 lab=ts}
C {devices/lab_pin.sym} 860 200 0 1 {name=l123 lab=vdd}
T {caps the tail near 0.5 uA: limits the servo's pull on vgf during a pulse at 60 nA} 900 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MA l=2u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l124 lab=tail}
C {devices/lab_pin.sym} -20 400 0 0 {name=l125 lab=vref}
C {devices/lab_pin.sym} 20 430 0 1 {name=l126 lab=da}
C {devices/lab_pin.sym} 20 400 0 1 {name=l127 lab=tail}
T {PMOS pair in weak inversion, n-well on the tail: fits 0.3 to 0.5 V input} 60 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 400 0 0 {name=MB l=2u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 370 0 1 {name=l128 lab=tail}
C {devices/lab_pin.sym} 400 400 0 0 {name=l129 lab=out}
C {devices/lab_pin.sym} 440 430 0 1 {name=l130 lab=vgf}
C {devices/lab_pin.sym} 440 400 0 1 {name=l131 lab=tail}
T {out above vref pulls vgf down} 480 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 400 0 0 {name=MNA l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 370 0 1 {name=l132 lab=da}
C {devices/lab_pin.sym} 820 400 0 0 {name=l133 lab=da}
C {devices/lab_pin.sym} 860 430 0 1 {name=l134 lab=vss}
C {devices/lab_pin.sym} 860 400 0 1 {name=l135 lab=vss}
T {mirror load} 900 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MNB l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l136 lab=vgf}
C {devices/lab_pin.sym} -20 600 0 0 {name=l137 lab=da}
C {devices/lab_pin.sym} 20 630 0 1 {name=l138 lab=vss}
C {devices/lab_pin.sym} 20 600 0 1 {name=l139 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 420 600 0 0 {name=CI model=cap_cmim w=63e-6 l=63e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 0 {name=l140 lab=vgf}
C {devices/lab_pin.sym} 420 630 0 0 {name=l141 lab=vss}
T {6 pF integrator} 480 580 0 0 0.2 0.2 {}
