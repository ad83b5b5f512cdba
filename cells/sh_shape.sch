v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -440 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -400 -400 0 0 {name=p_vss lab=vss}
C {devices/ipin.sym} -400 -360 0 0 {name=p_s1 lab=s1}
C {devices/opin.sym} -400 -320 0 0 {name=p_so lab=so}
C {devices/ipin.sym} -400 -280 0 0 {name=p_iref lab=iref}
C {devices/ipin.sym} -400 -240 0 0 {name=p_tp0 lab=tp0}
C {devices/ipin.sym} -400 -200 0 0 {name=p_tp1 lab=tp1}
C {devices/ipin.sym} -400 -160 0 0 {name=p_tp2 lab=tp2}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN0 l=2u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=iref}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=iref}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {iref diode, 10 uA in weak inversion} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 0 0 0 {name=RFN w=0.5e-6 l=1945e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 lab=iref}
C {devices/lab_pin.sym} 420 30 0 0 {name=l6 lab=nf}
T {1 MOhm sink gate filter} 480 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 0 0 0 {name=CFN model=cap_cmim w=51.59e-6 l=51.59e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 -30 0 0 {name=l7 lab=nf}
C {devices/lab_pin.sym} 840 30 0 0 {name=l8 lab=vss}
T {4 pF: 40 kHz, below the shaping band} 900 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MNS l=2u w=48u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l9 lab=out}
C {devices/lab_pin.sym} -20 200 0 0 {name=l10 lab=nf}
C {devices/lab_pin.sym} 20 230 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 20 200 0 1 {name=l12 lab=vss}
T {follower sink, 29 uA: with R3 it sets the fastest fall at so, because 19 uA slewed on a 0.2 V step. Wide, so it keeps 95% of its current at so's lowest rest (0.14 V, ff_hot)} 60 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 200 0 0 {name=MN1 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 170 0 1 {name=l13 lab=vb}
C {devices/lab_pin.sym} 400 200 0 0 {name=l14 lab=iref}
C {devices/lab_pin.sym} 440 230 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 440 200 0 1 {name=l16 lab=vss}
T {3 uA into the PMOS diode} 480 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 200 0 0 {name=MPD l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 170 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 820 200 0 0 {name=l18 lab=vb}
C {devices/lab_pin.sym} 860 230 0 1 {name=l19 lab=vb}
C {devices/lab_pin.sym} 860 200 0 1 {name=l20 lab=vdd}
T {PMOS diode, one 18th of the load} 900 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MPC l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} -20 400 0 0 {name=l22 lab=vb}
C {devices/lab_pin.sym} 20 430 0 1 {name=l23 lab=vcas}
C {devices/lab_pin.sym} 20 400 0 1 {name=l24 lab=vdd}
T {3 uA into the cascode replica} 60 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 400 0 0 {name=MCR l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 370 0 1 {name=l25 lab=vcas}
C {devices/lab_pin.sym} 400 400 0 0 {name=l26 lab=vcas}
C {devices/lab_pin.sym} 440 430 0 1 {name=l27 lab=nc}
C {devices/lab_pin.sym} 440 400 0 1 {name=l28 lab=vss}
T {cascode replica near MC's density} 480 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 400 0 0 {name=RC w=0.5e-6 l=100.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 840 370 0 0 {name=l29 lab=nc}
C {devices/lab_pin.sym} 840 430 0 0 {name=l30 lab=vss}
T {52 kOhm: M1's drain 0.13 V above vss at every supply} 900 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=RFC w=0.5e-6 l=1945e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 570 0 0 {name=l31 lab=vcas}
C {devices/lab_pin.sym} 0 630 0 0 {name=l32 lab=vcasf}
T {1 MOhm cascode gate filter: M1's short channel lets the gate noise through} 60 580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 600 0 0 {name=CFC model=cap_cmim w=36.47e-6 l=36.47e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 0 {name=l33 lab=vcasf}
C {devices/lab_pin.sym} 420 630 0 0 {name=l34 lab=vss}
T {2 pF: 80 kHz} 480 580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 600 0 0 {name=RFP w=0.5e-6 l=1945e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 840 570 0 0 {name=l35 lab=vb}
C {devices/lab_pin.sym} 840 630 0 0 {name=l36 lab=vbf}
T {1 MOhm load gate filter} 900 580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=CFP model=cap_cmim w=103.2e-6 l=103.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 770 0 0 {name=l37 lab=vbf}
C {devices/lab_pin.sym} 0 830 0 0 {name=l38 lab=vdd}
T {16 pF to vdd: 10 kHz, the load's own gate noise and RFP's stay out of band} 60 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 800 0 0 {name=M1 l=0.45u w=240u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 770 0 1 {name=l39 lab=d1}
C {devices/lab_pin.sym} 400 800 0 0 {name=l40 lab=vg}
C {devices/lab_pin.sym} 440 830 0 1 {name=l41 lab=vss}
C {devices/lab_pin.sym} 440 800 0 1 {name=l42 lab=vss}
T {input, 55 uA in weak inversion: vg and so rest at its Vgs, L 0.45 for a low threshold, width for the current density that sets the rest} 480 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 800 0 0 {name=MC l=0.5u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 770 0 1 {name=l43 lab=g}
C {devices/lab_pin.sym} 820 800 0 0 {name=l44 lab=vcasf}
C {devices/lab_pin.sym} 860 830 0 1 {name=l45 lab=d1}
C {devices/lab_pin.sym} 860 800 0 1 {name=l46 lab=vss}
T {cascode, 20 replica widths for 18 times the current} 900 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MP l=2u w=144u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l48 lab=vbf}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l49 lab=g}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l50 lab=vdd}
T {load, 55 uA in weak inversion (its diode runs at 3 uA): g swings to 0.1 V below vdd. Not degenerated, the 1.08 V corner has no room for it} 60 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1000 0 0 {name=MF l=0.5u w=800u ng=80 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 970 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 400 1000 0 0 {name=l52 lab=g}
C {devices/lab_pin.sym} 440 1030 0 1 {name=l53 lab=out}
C {devices/lab_pin.sym} 440 1000 0 1 {name=l54 lab=vss}
T {follower, wide and short for a low Vgs at its 200 uA peak: g stays below the load's knee at full scale at 1.08 V} 480 980 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 1000 0 0 {name=RS w=1e-6 l=3.289e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 840 970 0 0 {name=l55 lab=s1}
C {devices/lab_pin.sym} 840 1030 0 0 {name=l56 lab=a}
T {CR resistor, in series with R2 for the signal: s1 sees about 5 kOhm from 10 to 30 MHz and more below} 900 980 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1200 0 0 {name=R2 w=1e-6 l=9.209e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l57 lab=x}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l58 lab=vg}
T {MFB resistor to the virtual ground, the larger part of the CR's resistance: with CIN a 10 ns pole} 60 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 1200 0 0 {name=R3 w=1e-6 l=28.06e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l59 lab=x}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l60 lab=t}
T {MFB feedback, x to the tap t: 45% of the 16.2 kOhm that sets the gain} 480 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 1200 0 0 {name=RL w=1e-6 l=5.881e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 840 1170 0 0 {name=l61 lab=out}
C {devices/lab_pin.sym} 840 1230 0 0 {name=l62 lab=so}
T {last pole with CL and the follower's 1.1 kOhm, 27 ns: the amplifier noise passes it} 900 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1400 0 0 {name=CIN model=cap_cmim w=38.55e-6 l=38.55e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1370 0 0 {name=l63 lab=a}
C {devices/lab_pin.sym} 0 1430 0 0 {name=l64 lab=x}
T {2.24 pF, fixed 79% of CIN (2.83 pF at code 3)} 60 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 1400 0 0 {name=CIN0 model=cap_cmim w=11.44e-6 l=11.44e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 1370 0 0 {name=l65 lab=a}
C {devices/lab_pin.sym} 420 1430 0 0 {name=l66 lab=qin0}
T {trim bit 0 of CIN, 0.20 pF (7%)} 480 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1400 0 0 {name=MSIN0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 1370 0 1 {name=l67 lab=qin0}
C {devices/lab_pin.sym} 820 1400 0 0 {name=l68 lab=tp0}
C {devices/lab_pin.sym} 860 1430 0 1 {name=l69 lab=x}
C {devices/lab_pin.sym} 860 1400 0 1 {name=l70 lab=vss}
T {switch, 0.3 ns with its bit} 900 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1600 0 0 {name=CIN1 model=cap_cmim w=16.2e-6 l=16.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1570 0 0 {name=l71 lab=a}
C {devices/lab_pin.sym} 0 1630 0 0 {name=l72 lab=qin1}
T {trim bit 1 of CIN, 0.40 pF (14%)} 60 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1600 0 0 {name=MSIN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 1570 0 1 {name=l73 lab=qin1}
C {devices/lab_pin.sym} 400 1600 0 0 {name=l74 lab=tp1}
C {devices/lab_pin.sym} 440 1630 0 1 {name=l75 lab=x}
C {devices/lab_pin.sym} 440 1600 0 1 {name=l76 lab=vss}
T {switch, 0.3 ns with its bit} 480 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 1600 0 0 {name=CIN2 model=cap_cmim w=22.93e-6 l=22.93e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 1570 0 0 {name=l77 lab=a}
C {devices/lab_pin.sym} 840 1630 0 0 {name=l78 lab=qin2}
T {trim bit 2 of CIN, 0.79 pF (28%)} 900 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MSIN2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l79 lab=qin2}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l80 lab=tp2}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l81 lab=x}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l82 lab=vss}
T {switch, 0.3 ns with its bit} 60 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 1800 0 0 {name=C4 model=cap_cmim w=36.52e-6 l=36.52e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 1770 0 0 {name=l83 lab=x}
C {devices/lab_pin.sym} 420 1830 0 0 {name=l84 lab=vss}
T {2.01 pF, fixed 79% of C4 (2.54 pF at code 3), the 2 pF floor} 480 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 1800 0 0 {name=C40 model=cap_cmim w=10.83e-6 l=10.83e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 1770 0 0 {name=l85 lab=x}
C {devices/lab_pin.sym} 840 1830 0 0 {name=l86 lab=q40}
T {trim bit 0 of C4, 0.18 pF (7%)} 900 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2000 0 0 {name=MS40 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1970 0 1 {name=l87 lab=q40}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l88 lab=tp0}
C {devices/lab_pin.sym} 20 2030 0 1 {name=l89 lab=vss}
C {devices/lab_pin.sym} 20 2000 0 1 {name=l90 lab=vss}
T {switch, 0.2 ns with its bit} 60 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 2000 0 0 {name=C41 model=cap_cmim w=15.34e-6 l=15.34e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 1970 0 0 {name=l91 lab=x}
C {devices/lab_pin.sym} 420 2030 0 0 {name=l92 lab=q41}
T {trim bit 1 of C4, 0.36 pF (14%)} 480 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2000 0 0 {name=MS41 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 1970 0 1 {name=l93 lab=q41}
C {devices/lab_pin.sym} 820 2000 0 0 {name=l94 lab=tp1}
C {devices/lab_pin.sym} 860 2030 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 860 2000 0 1 {name=l96 lab=vss}
T {switch, 0.2 ns with its bit} 900 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2200 0 0 {name=C42 model=cap_cmim w=21.72e-6 l=21.72e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2170 0 0 {name=l97 lab=x}
C {devices/lab_pin.sym} 0 2230 0 0 {name=l98 lab=q42}
T {trim bit 2 of C4, 0.71 pF (28%)} 60 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 2200 0 0 {name=MS42 l=0.13u w=3.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 2170 0 1 {name=l99 lab=q42}
C {devices/lab_pin.sym} 400 2200 0 0 {name=l100 lab=tp2}
C {devices/lab_pin.sym} 440 2230 0 1 {name=l101 lab=vss}
C {devices/lab_pin.sym} 440 2200 0 1 {name=l102 lab=vss}
T {switch, 0.2 ns with its bit} 480 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 2200 0 0 {name=C5 model=cap_cmim w=36.52e-6 l=36.52e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 2170 0 0 {name=l103 lab=t}
C {devices/lab_pin.sym} 840 2230 0 0 {name=l104 lab=vg}
T {2.01 pF, fixed 79% of C5 (2.54 pF at code 3), the 2 pF floor, from t to vg} 900 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2400 0 0 {name=C50 model=cap_cmim w=10.83e-6 l=10.83e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2370 0 0 {name=l105 lab=t}
C {devices/lab_pin.sym} 0 2430 0 0 {name=l106 lab=q50}
T {trim bit 0 of C5, 0.18 pF (7%)} 60 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 2400 0 0 {name=MS50 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 2370 0 1 {name=l107 lab=q50}
C {devices/lab_pin.sym} 400 2400 0 0 {name=l108 lab=tp0}
C {devices/lab_pin.sym} 440 2430 0 1 {name=l109 lab=vg}
C {devices/lab_pin.sym} 440 2400 0 1 {name=l110 lab=vss}
T {switch, 0.3 ns with its bit} 480 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 2400 0 0 {name=C51 model=cap_cmim w=15.34e-6 l=15.34e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 2370 0 0 {name=l111 lab=t}
C {devices/lab_pin.sym} 840 2430 0 0 {name=l112 lab=q51}
T {trim bit 1 of C5, 0.36 pF (14%)} 900 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2600 0 0 {name=MS51 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2570 0 1 {name=l113 lab=q51}
C {devices/lab_pin.sym} -20 2600 0 0 {name=l114 lab=tp1}
C {devices/lab_pin.sym} 20 2630 0 1 {name=l115 lab=vg}
C {devices/lab_pin.sym} 20 2600 0 1 {name=l116 lab=vss}
T {switch, 0.3 ns with its bit} 60 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 2600 0 0 {name=C52 model=cap_cmim w=21.72e-6 l=21.72e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 2570 0 0 {name=l117 lab=t}
C {devices/lab_pin.sym} 420 2630 0 0 {name=l118 lab=q52}
T {trim bit 2 of C5, 0.71 pF (28%)} 480 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2600 0 0 {name=MS52 l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 2570 0 1 {name=l119 lab=q52}
C {devices/lab_pin.sym} 820 2600 0 0 {name=l120 lab=tp2}
C {devices/lab_pin.sym} 860 2630 0 1 {name=l121 lab=vg}
C {devices/lab_pin.sym} 860 2600 0 1 {name=l122 lab=vss}
T {switch, 0.3 ns with its bit} 900 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2800 0 0 {name=CL model=cap_cmim w=72.52e-6 l=72.52e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2770 0 0 {name=l123 lab=so}
C {devices/lab_pin.sym} 0 2830 0 0 {name=l124 lab=vss}
T {7.90 pF, fixed 79% of CL (10.00 pF at code 3)} 60 2780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 2800 0 0 {name=CL0 model=cap_cmim w=21.55e-6 l=21.55e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 2770 0 0 {name=l125 lab=so}
C {devices/lab_pin.sym} 420 2830 0 0 {name=l126 lab=ql0}
T {trim bit 0 of CL, 0.70 pF (7%)} 480 2780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2800 0 0 {name=MSL0 l=0.13u w=5.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 2770 0 1 {name=l127 lab=ql0}
C {devices/lab_pin.sym} 820 2800 0 0 {name=l128 lab=tp0}
C {devices/lab_pin.sym} 860 2830 0 1 {name=l129 lab=vss}
C {devices/lab_pin.sym} 860 2800 0 1 {name=l130 lab=vss}
T {switch, 0.1 ns with its bit} 900 2780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 3000 0 0 {name=CL1 model=cap_cmim w=30.5e-6 l=30.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2970 0 0 {name=l131 lab=so}
C {devices/lab_pin.sym} 0 3030 0 0 {name=l132 lab=ql1}
T {trim bit 1 of CL, 1.40 pF (14%)} 60 2980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 3000 0 0 {name=MSL1 l=0.13u w=11.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 2970 0 1 {name=l133 lab=ql1}
C {devices/lab_pin.sym} 400 3000 0 0 {name=l134 lab=tp1}
C {devices/lab_pin.sym} 440 3030 0 1 {name=l135 lab=vss}
C {devices/lab_pin.sym} 440 3000 0 1 {name=l136 lab=vss}
T {switch, 0.1 ns with its bit} 480 2980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 3000 0 0 {name=CL2 model=cap_cmim w=43.16e-6 l=43.16e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 2970 0 0 {name=l137 lab=so}
C {devices/lab_pin.sym} 840 3030 0 0 {name=l138 lab=ql2}
T {trim bit 2 of CL, 2.80 pF (28%)} 900 2980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3200 0 0 {name=MSL2 l=0.13u w=22.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 3170 0 1 {name=l139 lab=ql2}
C {devices/lab_pin.sym} -20 3200 0 0 {name=l140 lab=tp2}
C {devices/lab_pin.sym} 20 3230 0 1 {name=l141 lab=vss}
C {devices/lab_pin.sym} 20 3200 0 1 {name=l142 lab=vss}
T {switch, 0.1 ns with its bit} 60 3180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 3200 0 0 {name=R3B w=1e-6 l=34.08e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 840 3170 0 0 {name=l143 lab=t}
C {devices/lab_pin.sym} 840 3230 0 0 {name=l144 lab=out}
T {MFB feedback, t to out. C5 hangs on t, so it acts as about half of C5 across R3 and every capacitor stays at 2 pF or more} 900 3180 0 0 0.2 0.2 {}
