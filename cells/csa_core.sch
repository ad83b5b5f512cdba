v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -400 -360 0 0 {name=p_vss lab=vss}
C {devices/ipin.sym} -400 -320 0 0 {name=p_in lab=in}
C {devices/opin.sym} -400 -280 0 0 {name=p_out lab=out}
C {devices/ipin.sym} -400 -240 0 0 {name=p_vgf lab=vgf}
C {devices/ipin.sym} -400 -200 0 0 {name=p_vbp2 lab=vbp2}
C {devices/ipin.sym} -400 -160 0 0 {name=p_vbp3 lab=vbp3}
C {devices/ipin.sym} -400 -120 0 0 {name=p_vcas lab=vcas}
C {devices/ipin.sym} -400 -80 0 0 {name=p_vbn6 lab=vbn6}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.5u w=600u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=d1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {input: 1 mA near weak inversion for gm 19 mS, L 0.5 um for 1/f and Vgs 0.28 V} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=M2 l=1u w=140u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l5 lab=s2}
C {devices/lab_pin.sym} 400 0 0 0 {name=l6 lab=vbp2}
C {devices/lab_pin.sym} 440 30 0 1 {name=l7 lab=d1}
C {devices/lab_pin.sym} 440 0 0 1 {name=l8 lab=vdd}
T {bypass source: 0.7 mA, 70 bias units, noise held low by Rs} 480 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=M4 l=0.3u w=60u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l9 lab=x}
C {devices/lab_pin.sym} 820 0 0 0 {name=l10 lab=vcas}
C {devices/lab_pin.sym} 860 30 0 1 {name=l11 lab=d1}
C {devices/lab_pin.sym} 860 0 0 1 {name=l12 lab=vss}
T {cascode: 0.3 mA stays on for a 150 fC edge} 900 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M3 l=1u w=60u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} -20 200 0 0 {name=l14 lab=vbp3}
C {devices/lab_pin.sym} 20 230 0 1 {name=l15 lab=x}
C {devices/lab_pin.sym} 20 200 0 1 {name=l16 lab=vdd}
T {load: 0.3 mA, 30 bias units} 60 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 200 0 0 {name=Rc w=1e-6 l=1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 420 170 0 0 {name=l17 lab=x}
C {devices/lab_pin.sym} 420 230 0 0 {name=l18 lab=rc}
T {about 300 Ohm: zero near the follower pole} 480 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 200 0 0 {name=Cc model=cap_cmim w=45e-6 l=45e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 170 0 0 {name=l19 lab=rc}
C {devices/lab_pin.sym} 840 230 0 0 {name=l20 lab=vss}
T {3.0 pF: loop crossover near 65 MHz at 3.7 pF, rise below 15 ns into a 50 Ohm pz load} 900 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M5 l=0.5u w=300u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} -20 400 0 0 {name=l22 lab=x}
C {devices/lab_pin.sym} 20 430 0 1 {name=l23 lab=out}
C {devices/lab_pin.sym} 20 400 0 1 {name=l24 lab=vss}
T {moderate inversion at 0.34 mA: Vgs near 0.28 V keeps X low} 60 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 400 0 0 {name=M6 l=0.5u w=100u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 370 0 1 {name=l25 lab=out}
C {devices/lab_pin.sym} 400 400 0 0 {name=l26 lab=vbn6}
C {devices/lab_pin.sym} 440 430 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 440 400 0 1 {name=l28 lab=vss}
T {sink: 0.34 mA, 25 bias units, drives 40 pF through a 50 Ohm pz load} 480 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 400 0 0 {name=Rs w=4e-6 l=2.04e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 840 370 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 840 430 0 0 {name=l36 lab=s2}
T {150 Ohm degenerates M2, 4 um wide: rated 4.8 mA for its 0.7 mA} 900 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=Mf l=0.3u w=60u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l29 lab=out}
C {devices/lab_pin.sym} -20 600 0 0 {name=l30 lab=vgf}
C {devices/lab_pin.sym} 20 630 0 1 {name=l31 lab=in}
C {devices/lab_pin.sym} 20 600 0 1 {name=l32 lab=out}
T {W/L 200 at the lowest-threshold PMOS length: vgf stays above 0.1 V at 60 nA} 60 580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 600 0 0 {name=Cf model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 0 {name=l33 lab=in}
C {devices/lab_pin.sym} 420 630 0 0 {name=l34 lab=out}
T {1.00 pF, bottom plate on the driven source side} 480 580 0 0 0.2 0.2 {}
