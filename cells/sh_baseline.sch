v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -280 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -400 -240 0 0 {name=p_vss lab=vss}
C {devices/iopin.sym} -400 -200 0 0 {name=p_pz lab=pz}
C {devices/ipin.sym} -400 -160 0 0 {name=p_s1 lab=s1}
C {devices/ipin.sym} -400 -120 0 0 {name=p_iref lab=iref}
C {devices/ipin.sym} -400 -80 0 0 {name=p_mode lab=mode}
C {devices/opin.sym} -400 -40 0 0 {name=p_vhold lab=vhold}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN0 l=2u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=iref}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=iref}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {iref diode, 2 uA a finger} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=MNV l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l5 lab=vhold}
C {devices/lab_pin.sym} 400 0 0 0 {name=l6 lab=iref}
C {devices/lab_pin.sym} 440 30 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 440 0 0 1 {name=l8 lab=vss}
T {2 uA through RV} 480 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 0 0 0 {name=RV w=0.5e-6 l=240e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 840 -30 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 840 30 0 0 {name=l10 lab=vhold}
T {125 kOhm: reference 0.25 V below vdd, exported to hold sh_int's switched plate in CT} 900 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=CV model=cap_cmim w=37e-6 l=37e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 170 0 0 {name=l11 lab=vhold}
C {devices/lab_pin.sym} 0 230 0 0 {name=l12 lab=vdd}
T {2 pF reference filter} 60 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 200 0 0 {name=MNT l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 170 0 1 {name=l13 lab=pt}
C {devices/lab_pin.sym} 400 200 0 0 {name=l14 lab=iref}
C {devices/lab_pin.sym} 440 230 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 440 200 0 1 {name=l16 lab=vss}
T {2 uA into the tail diode} 480 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 200 0 0 {name=MPT l=2u w=20u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 170 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 820 200 0 0 {name=l18 lab=pt}
C {devices/lab_pin.sym} 860 230 0 1 {name=l19 lab=pt}
C {devices/lab_pin.sym} 860 200 0 1 {name=l20 lab=vdd}
T {twenty fingers: 0.1 uA a finger} 900 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MT1 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} -20 400 0 0 {name=l22 lab=pt}
C {devices/lab_pin.sym} 20 430 0 1 {name=l23 lab=t1}
C {devices/lab_pin.sym} 20 400 0 1 {name=l24 lab=vdd}
T {stack of ten: about 20 nA into MTD} 60 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 400 0 0 {name=MT2 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 370 0 1 {name=l25 lab=t1}
C {devices/lab_pin.sym} 400 400 0 0 {name=l26 lab=pt}
C {devices/lab_pin.sym} 440 430 0 1 {name=l27 lab=t2}
C {devices/lab_pin.sym} 440 400 0 1 {name=l28 lab=vdd}
T {stack of ten: about 20 nA into MTD} 480 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 400 0 0 {name=MT3 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 370 0 1 {name=l29 lab=t2}
C {devices/lab_pin.sym} 820 400 0 0 {name=l30 lab=pt}
C {devices/lab_pin.sym} 860 430 0 1 {name=l31 lab=t3}
C {devices/lab_pin.sym} 860 400 0 1 {name=l32 lab=vdd}
T {stack of ten: about 20 nA into MTD} 900 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MT4 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l33 lab=t3}
C {devices/lab_pin.sym} -20 600 0 0 {name=l34 lab=pt}
C {devices/lab_pin.sym} 20 630 0 1 {name=l35 lab=t4}
C {devices/lab_pin.sym} 20 600 0 1 {name=l36 lab=vdd}
T {stack of ten: about 20 nA into MTD} 60 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 600 0 0 {name=MT5 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 570 0 1 {name=l37 lab=t4}
C {devices/lab_pin.sym} 400 600 0 0 {name=l38 lab=pt}
C {devices/lab_pin.sym} 440 630 0 1 {name=l39 lab=t5}
C {devices/lab_pin.sym} 440 600 0 1 {name=l40 lab=vdd}
T {stack of ten: about 20 nA into MTD} 480 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 600 0 0 {name=MT6 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 570 0 1 {name=l41 lab=t5}
C {devices/lab_pin.sym} 820 600 0 0 {name=l42 lab=pt}
C {devices/lab_pin.sym} 860 630 0 1 {name=l43 lab=t6}
C {devices/lab_pin.sym} 860 600 0 1 {name=l44 lab=vdd}
T {stack of ten: about 20 nA into MTD} 900 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MT7 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l45 lab=t6}
C {devices/lab_pin.sym} -20 800 0 0 {name=l46 lab=pt}
C {devices/lab_pin.sym} 20 830 0 1 {name=l47 lab=t7}
C {devices/lab_pin.sym} 20 800 0 1 {name=l48 lab=vdd}
T {stack of ten: about 20 nA into MTD} 60 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 800 0 0 {name=MT8 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 770 0 1 {name=l49 lab=t7}
C {devices/lab_pin.sym} 400 800 0 0 {name=l50 lab=pt}
C {devices/lab_pin.sym} 440 830 0 1 {name=l51 lab=t8}
C {devices/lab_pin.sym} 440 800 0 1 {name=l52 lab=vdd}
T {stack of ten: about 20 nA into MTD} 480 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 800 0 0 {name=MT9 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 770 0 1 {name=l53 lab=t8}
C {devices/lab_pin.sym} 820 800 0 0 {name=l54 lab=pt}
C {devices/lab_pin.sym} 860 830 0 1 {name=l55 lab=t9}
C {devices/lab_pin.sym} 860 800 0 1 {name=l56 lab=vdd}
T {stack of ten: about 20 nA into MTD} 900 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MT10 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 1 {name=l57 lab=t9}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l58 lab=pt}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l59 lab=nt}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l60 lab=vdd}
T {stack of ten: about 20 nA into MTD} 60 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1000 0 0 {name=MTD l=2u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 970 0 1 {name=l61 lab=nt}
C {devices/lab_pin.sym} 400 1000 0 0 {name=l62 lab=nt}
C {devices/lab_pin.sym} 440 1030 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 440 1000 0 1 {name=l64 lab=vss}
T {tail diode, two fingers: 10 nA a tail finger} 480 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1000 0 0 {name=MTL l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 970 0 1 {name=l65 lab=tail}
C {devices/lab_pin.sym} 820 1000 0 0 {name=l66 lab=nt}
C {devices/lab_pin.sym} 860 1030 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 860 1000 0 1 {name=l68 lab=vss}
T {tail finger, always on: 10 nA, a quarter, in CT} 900 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l69 lab=a1}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l70 lab=vhold}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l71 lab=tail}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l72 lab=vss}
T {pair, weak inversion} 60 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1200 0 0 {name=M2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 1170 0 1 {name=l73 lab=a2}
C {devices/lab_pin.sym} 400 1200 0 0 {name=l74 lab=s1}
C {devices/lab_pin.sym} 440 1230 0 1 {name=l75 lab=tail}
C {devices/lab_pin.sym} 440 1200 0 1 {name=l76 lab=vss}
T {pair, weak inversion} 480 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1200 0 0 {name=MA1 l=4u w=4.5u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 1170 0 1 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l78 lab=a1}
C {devices/lab_pin.sym} 860 1230 0 1 {name=l79 lab=a1}
C {devices/lab_pin.sym} 860 1200 0 1 {name=l80 lab=vdd}
T {30 narrow long fingers: output is 1/30, leakage 3% of it at ff_hot} 900 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MA2 l=4u w=4.5u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l81 lab=vdd}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l82 lab=a2}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l83 lab=a2}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l84 lab=vdd}
T {30 narrow long fingers: output is 1/30, leakage 3% of it at ff_hot} 60 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1400 0 0 {name=MO1 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 1370 0 1 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 400 1400 0 0 {name=l86 lab=a1}
C {devices/lab_pin.sym} 440 1430 0 1 {name=l87 lab=nb}
C {devices/lab_pin.sym} 440 1400 0 1 {name=l88 lab=vdd}
T {one finger} 480 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1400 0 0 {name=MO2 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 1370 0 1 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 820 1400 0 0 {name=l90 lab=a2}
C {devices/lab_pin.sym} 860 1430 0 1 {name=l91 lab=ctl}
C {devices/lab_pin.sym} 860 1400 0 1 {name=l92 lab=vdd}
T {one finger, gm about 12 nS at 40 nA of tail} 900 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MOD1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l93 lab=nb}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l94 lab=nb}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l95 lab=d1}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l96 lab=vss}
T {stack of ten at L 0.13: 0.02 nA off-current at ff_hot, where one 0.5/1 device leaks 4 nA} 60 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1600 0 0 {name=MOD2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 1570 0 1 {name=l97 lab=d1}
C {devices/lab_pin.sym} 400 1600 0 0 {name=l98 lab=nb}
C {devices/lab_pin.sym} 440 1630 0 1 {name=l99 lab=d2}
C {devices/lab_pin.sym} 440 1600 0 1 {name=l100 lab=vss}
T {stack of ten at L 0.13: 0.02 nA off-current at ff_hot, where one 0.5/1 device leaks 4 nA} 480 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1600 0 0 {name=MOD3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 1570 0 1 {name=l101 lab=d2}
C {devices/lab_pin.sym} 820 1600 0 0 {name=l102 lab=nb}
C {devices/lab_pin.sym} 860 1630 0 1 {name=l103 lab=d3}
C {devices/lab_pin.sym} 860 1600 0 1 {name=l104 lab=vss}
T {stack of ten at L 0.13: 0.02 nA off-current at ff_hot, where one 0.5/1 device leaks 4 nA} 900 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MOD4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l105 lab=d3}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l106 lab=nb}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l107 lab=d4}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l108 lab=vss}
T {stack of ten at L 0.13: 0.02 nA off-current at ff_hot, where one 0.5/1 device leaks 4 nA} 60 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1800 0 0 {name=MOD5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 1770 0 1 {name=l109 lab=d4}
C {devices/lab_pin.sym} 400 1800 0 0 {name=l110 lab=nb}
C {devices/lab_pin.sym} 440 1830 0 1 {name=l111 lab=d5}
C {devices/lab_pin.sym} 440 1800 0 1 {name=l112 lab=vss}
T {stack of ten at L 0.13: 0.02 nA off-current at ff_hot, where one 0.5/1 device leaks 4 nA} 480 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1800 0 0 {name=MOD6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 1770 0 1 {name=l113 lab=d5}
C {devices/lab_pin.sym} 820 1800 0 0 {name=l114 lab=nb}
C {devices/lab_pin.sym} 860 1830 0 1 {name=l115 lab=d6}
C {devices/lab_pin.sym} 860 1800 0 1 {name=l116 lab=vss}
T {stack of ten at L 0.13: 0.02 nA off-current at ff_hot, where one 0.5/1 device leaks 4 nA} 900 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2000 0 0 {name=MOD7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1970 0 1 {name=l117 lab=d6}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l118 lab=nb}
C {devices/lab_pin.sym} 20 2030 0 1 {name=l119 lab=d7}
C {devices/lab_pin.sym} 20 2000 0 1 {name=l120 lab=vss}
T {stack of ten at L 0.13: 0.02 nA off-current at ff_hot, where one 0.5/1 device leaks 4 nA} 60 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 2000 0 0 {name=MOD8 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 1970 0 1 {name=l121 lab=d7}
C {devices/lab_pin.sym} 400 2000 0 0 {name=l122 lab=nb}
C {devices/lab_pin.sym} 440 2030 0 1 {name=l123 lab=d8}
C {devices/lab_pin.sym} 440 2000 0 1 {name=l124 lab=vss}
T {stack of ten at L 0.13: 0.02 nA off-current at ff_hot, where one 0.5/1 device leaks 4 nA} 480 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2000 0 0 {name=MOD9 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 1970 0 1 {name=l125 lab=d8}
C {devices/lab_pin.sym} 820 2000 0 0 {name=l126 lab=nb}
C {devices/lab_pin.sym} 860 2030 0 1 {name=l127 lab=d9}
C {devices/lab_pin.sym} 860 2000 0 1 {name=l128 lab=vss}
T {stack of ten at L 0.13: 0.02 nA off-current at ff_hot, where one 0.5/1 device leaks 4 nA} 900 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2200 0 0 {name=MOD10 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2170 0 1 {name=l129 lab=d9}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l130 lab=nb}
C {devices/lab_pin.sym} 20 2230 0 1 {name=l131 lab=vss}
C {devices/lab_pin.sym} 20 2200 0 1 {name=l132 lab=vss}
T {stack of ten at L 0.13: 0.02 nA off-current at ff_hot, where one 0.5/1 device leaks 4 nA} 60 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 2200 0 0 {name=MON1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 2170 0 1 {name=l133 lab=ctl}
C {devices/lab_pin.sym} 400 2200 0 0 {name=l134 lab=nb}
C {devices/lab_pin.sym} 440 2230 0 1 {name=l135 lab=o1}
C {devices/lab_pin.sym} 440 2200 0 1 {name=l136 lab=vss}
T {flips the a1 side, stack of ten like MOD} 480 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2200 0 0 {name=MON2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 2170 0 1 {name=l137 lab=o1}
C {devices/lab_pin.sym} 820 2200 0 0 {name=l138 lab=nb}
C {devices/lab_pin.sym} 860 2230 0 1 {name=l139 lab=o2}
C {devices/lab_pin.sym} 860 2200 0 1 {name=l140 lab=vss}
T {flips the a1 side, stack of ten like MOD} 900 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=MON3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l141 lab=o2}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l142 lab=nb}
C {devices/lab_pin.sym} 20 2430 0 1 {name=l143 lab=o3}
C {devices/lab_pin.sym} 20 2400 0 1 {name=l144 lab=vss}
T {flips the a1 side, stack of ten like MOD} 60 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 2400 0 0 {name=MON4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 2370 0 1 {name=l145 lab=o3}
C {devices/lab_pin.sym} 400 2400 0 0 {name=l146 lab=nb}
C {devices/lab_pin.sym} 440 2430 0 1 {name=l147 lab=o4}
C {devices/lab_pin.sym} 440 2400 0 1 {name=l148 lab=vss}
T {flips the a1 side, stack of ten like MOD} 480 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2400 0 0 {name=MON5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 2370 0 1 {name=l149 lab=o4}
C {devices/lab_pin.sym} 820 2400 0 0 {name=l150 lab=nb}
C {devices/lab_pin.sym} 860 2430 0 1 {name=l151 lab=o5}
C {devices/lab_pin.sym} 860 2400 0 1 {name=l152 lab=vss}
T {flips the a1 side, stack of ten like MOD} 900 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2600 0 0 {name=MON6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2570 0 1 {name=l153 lab=o5}
C {devices/lab_pin.sym} -20 2600 0 0 {name=l154 lab=nb}
C {devices/lab_pin.sym} 20 2630 0 1 {name=l155 lab=o6}
C {devices/lab_pin.sym} 20 2600 0 1 {name=l156 lab=vss}
T {flips the a1 side, stack of ten like MOD} 60 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 2600 0 0 {name=MON7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 2570 0 1 {name=l157 lab=o6}
C {devices/lab_pin.sym} 400 2600 0 0 {name=l158 lab=nb}
C {devices/lab_pin.sym} 440 2630 0 1 {name=l159 lab=o7}
C {devices/lab_pin.sym} 440 2600 0 1 {name=l160 lab=vss}
T {flips the a1 side, stack of ten like MOD} 480 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2600 0 0 {name=MON8 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 2570 0 1 {name=l161 lab=o7}
C {devices/lab_pin.sym} 820 2600 0 0 {name=l162 lab=nb}
C {devices/lab_pin.sym} 860 2630 0 1 {name=l163 lab=o8}
C {devices/lab_pin.sym} 860 2600 0 1 {name=l164 lab=vss}
T {flips the a1 side, stack of ten like MOD} 900 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2800 0 0 {name=MON9 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2770 0 1 {name=l165 lab=o8}
C {devices/lab_pin.sym} -20 2800 0 0 {name=l166 lab=nb}
C {devices/lab_pin.sym} 20 2830 0 1 {name=l167 lab=o9}
C {devices/lab_pin.sym} 20 2800 0 1 {name=l168 lab=vss}
T {flips the a1 side, stack of ten like MOD} 60 2780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 2800 0 0 {name=MON10 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 2770 0 1 {name=l169 lab=o9}
C {devices/lab_pin.sym} 400 2800 0 0 {name=l170 lab=nb}
C {devices/lab_pin.sym} 440 2830 0 1 {name=l171 lab=vss}
C {devices/lab_pin.sym} 440 2800 0 1 {name=l172 lab=vss}
T {flips the a1 side, stack of ten like MOD} 480 2780 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 2800 0 0 {name=RZ w=0.5e-6 l=4800e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 840 2770 0 0 {name=l173 lab=ctl}
C {devices/lab_pin.sym} 840 2830 0 0 {name=l174 lab=zc}
T {2.5 MOhm: zero at 1.9 kHz with CL. The model puts 0.23 pF of the resistor's own at ctl, a pole near 280 kHz, where 5 MOhm had put 0.46 pF and 70 kHz} 900 2780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 3000 0 0 {name=CL1 model=cap_cmim w=60e-6 l=60e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2970 0 0 {name=l175 lab=zc}
C {devices/lab_pin.sym} 0 3030 0 0 {name=l176 lab=vss}
T {a sixth of CL, 33 pF} 60 2980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 3000 0 0 {name=CL2 model=cap_cmim w=60e-6 l=60e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 2970 0 0 {name=l177 lab=zc}
C {devices/lab_pin.sym} 420 3030 0 0 {name=l178 lab=vss}
T {a sixth of CL, 33 pF} 480 2980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 3000 0 0 {name=CL3 model=cap_cmim w=60e-6 l=60e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 2970 0 0 {name=l179 lab=zc}
C {devices/lab_pin.sym} 840 3030 0 0 {name=l180 lab=vss}
T {a sixth of CL, 33 pF} 900 2980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3200 0 0 {name=MG l=1u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 3170 0 1 {name=l181 lab=sg}
C {devices/lab_pin.sym} -20 3200 0 0 {name=l182 lab=ctl}
C {devices/lab_pin.sym} 20 3230 0 1 {name=l183 lab=h}
C {devices/lab_pin.sym} 20 3200 0 1 {name=l184 lab=vdd}
T {transconductor, wide for weak inversion up to 5 uA} 60 3180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 3200 0 0 {name=RG w=0.5e-6 l=115e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 420 3170 0 0 {name=l185 lab=vdd}
C {devices/lab_pin.sym} 420 3230 0 0 {name=l186 lab=sg}
T {60 kOhm: G about 13 uS, sink up to 6 uA at ss_hot} 480 3180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 3200 0 0 {name=MNI1 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 3170 0 1 {name=l187 lab=h}
C {devices/lab_pin.sym} 820 3200 0 0 {name=l188 lab=iref}
C {devices/lab_pin.sym} 860 3230 0 1 {name=l189 lab=hi}
C {devices/lab_pin.sym} 860 3200 0 1 {name=l190 lab=vss}
T {2 uA offset: MG never below 2 uA} 900 3180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3400 0 0 {name=MNI2 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 3370 0 1 {name=l191 lab=hi}
C {devices/lab_pin.sym} -20 3400 0 0 {name=l192 lab=iref}
C {devices/lab_pin.sym} 20 3430 0 1 {name=l193 lab=vss}
C {devices/lab_pin.sym} 20 3400 0 1 {name=l194 lab=vss}
T {stacked for a high output resistance} 60 3380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 3400 0 0 {name=MK l=2u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 3370 0 1 {name=l195 lab=h}
C {devices/lab_pin.sym} 400 3400 0 0 {name=l196 lab=vss}
C {devices/lab_pin.sym} 440 3430 0 1 {name=l197 lab=gd}
C {devices/lab_pin.sym} 440 3400 0 1 {name=l198 lab=h}
T {common gate, n-well on h: holds MNI 0.15 V or more above gd} 480 3380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 3400 0 0 {name=MD l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 3370 0 1 {name=l199 lab=gd}
C {devices/lab_pin.sym} 820 3400 0 0 {name=l200 lab=gd}
C {devices/lab_pin.sym} 860 3430 0 1 {name=l201 lab=vss}
C {devices/lab_pin.sym} 860 3400 0 1 {name=l202 lab=vss}
T {sink mirror diode} 900 3380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 3600 0 0 {name=RF w=0.5e-6 l=960e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 3570 0 0 {name=l203 lab=gd}
C {devices/lab_pin.sym} 0 3630 0 0 {name=l204 lab=sf}
T {500 kOhm sink gate filter} 60 3580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 3600 0 0 {name=CF model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 3570 0 0 {name=l205 lab=sf}
C {devices/lab_pin.sym} 420 3630 0 0 {name=l206 lab=vss}
T {1 pF: 300 kHz, above the loop} 480 3580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 3600 0 0 {name=MS l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 3570 0 1 {name=l207 lab=pz}
C {devices/lab_pin.sym} 820 3600 0 0 {name=l208 lab=sf}
C {devices/lab_pin.sym} 860 3630 0 1 {name=l209 lab=vss}
C {devices/lab_pin.sym} 860 3600 0 1 {name=l210 lab=vss}
T {sink, 0.14 to 3.1 uA, weak inversion} 900 3580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3800 0 0 {name=MTS l=2u w=3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 3770 0 1 {name=l211 lab=ts}
C {devices/lab_pin.sym} -20 3800 0 0 {name=l212 lab=nt}
C {devices/lab_pin.sym} 20 3830 0 1 {name=l213 lab=vss}
C {devices/lab_pin.sym} 20 3800 0 1 {name=l214 lab=vss}
T {three tail fingers, 30 nA: into the pair in PET, into the dummy pair M3/M4 in CT} 60 3780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 3800 0 0 {name=MMN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 3770 0 1 {name=l219 lab=modeb}
C {devices/lab_pin.sym} 820 3800 0 0 {name=l220 lab=mode}
C {devices/lab_pin.sym} 860 3830 0 1 {name=l221 lab=vss}
C {devices/lab_pin.sym} 860 3800 0 1 {name=l222 lab=vss}
T {mode inverter} 900 3780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4000 0 0 {name=MMP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 3970 0 1 {name=l223 lab=vdd}
C {devices/lab_pin.sym} -20 4000 0 0 {name=l224 lab=mode}
C {devices/lab_pin.sym} 20 4030 0 1 {name=l225 lab=modeb}
C {devices/lab_pin.sym} 20 4000 0 1 {name=l226 lab=vdd}
T {mode inverter} 60 3980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 4000 0 0 {name=MSW1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 3970 0 1 {name=l301 lab=tail}
C {devices/lab_pin.sym} 400 4000 0 0 {name=l302 lab=modeb}
C {devices/lab_pin.sym} 440 4030 0 1 {name=l303 lab=w1}
C {devices/lab_pin.sym} 440 4000 0 1 {name=l304 lab=vss}
T {opens in CT, stack of ten like MOD: the sink acts through a quarter of Cs there, so the pair's quarter tail keeps the crossover} 480 3980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 4000 0 0 {name=MSW2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 3970 0 1 {name=l305 lab=w1}
C {devices/lab_pin.sym} 820 4000 0 0 {name=l306 lab=modeb}
C {devices/lab_pin.sym} 860 4030 0 1 {name=l307 lab=w2}
C {devices/lab_pin.sym} 860 4000 0 1 {name=l308 lab=vss}
T {tail switch, stack of ten: one 1/1 device would leak 2 nA into the 10 nA tail at ff_hot} 900 3980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4200 0 0 {name=MSW3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 4170 0 1 {name=l309 lab=w2}
C {devices/lab_pin.sym} -20 4200 0 0 {name=l310 lab=modeb}
C {devices/lab_pin.sym} 20 4230 0 1 {name=l311 lab=w3}
C {devices/lab_pin.sym} 20 4200 0 1 {name=l312 lab=vss}
T {tail switch, stack of ten: one 1/1 device would leak 2 nA into the 10 nA tail at ff_hot} 60 4180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 4200 0 0 {name=MSW4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 4170 0 1 {name=l313 lab=w3}
C {devices/lab_pin.sym} 400 4200 0 0 {name=l314 lab=modeb}
C {devices/lab_pin.sym} 440 4230 0 1 {name=l315 lab=w4}
C {devices/lab_pin.sym} 440 4200 0 1 {name=l316 lab=vss}
T {tail switch, stack of ten: one 1/1 device would leak 2 nA into the 10 nA tail at ff_hot} 480 4180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 4200 0 0 {name=MSW5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 4170 0 1 {name=l317 lab=w4}
C {devices/lab_pin.sym} 820 4200 0 0 {name=l318 lab=modeb}
C {devices/lab_pin.sym} 860 4230 0 1 {name=l319 lab=w5}
C {devices/lab_pin.sym} 860 4200 0 1 {name=l320 lab=vss}
T {tail switch, stack of ten: one 1/1 device would leak 2 nA into the 10 nA tail at ff_hot} 900 4180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4400 0 0 {name=MSW6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 4370 0 1 {name=l321 lab=w5}
C {devices/lab_pin.sym} -20 4400 0 0 {name=l322 lab=modeb}
C {devices/lab_pin.sym} 20 4430 0 1 {name=l323 lab=w6}
C {devices/lab_pin.sym} 20 4400 0 1 {name=l324 lab=vss}
T {tail switch, stack of ten: one 1/1 device would leak 2 nA into the 10 nA tail at ff_hot} 60 4380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 4400 0 0 {name=MSW7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 4370 0 1 {name=l325 lab=w6}
C {devices/lab_pin.sym} 400 4400 0 0 {name=l326 lab=modeb}
C {devices/lab_pin.sym} 440 4430 0 1 {name=l327 lab=w7}
C {devices/lab_pin.sym} 440 4400 0 1 {name=l328 lab=vss}
T {tail switch, stack of ten: one 1/1 device would leak 2 nA into the 10 nA tail at ff_hot} 480 4380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 4400 0 0 {name=MSW8 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 4370 0 1 {name=l329 lab=w7}
C {devices/lab_pin.sym} 820 4400 0 0 {name=l330 lab=modeb}
C {devices/lab_pin.sym} 860 4430 0 1 {name=l331 lab=w8}
C {devices/lab_pin.sym} 860 4400 0 1 {name=l332 lab=vss}
T {tail switch, stack of ten: one 1/1 device would leak 2 nA into the 10 nA tail at ff_hot} 900 4380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4600 0 0 {name=MSW9 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 4570 0 1 {name=l333 lab=w8}
C {devices/lab_pin.sym} -20 4600 0 0 {name=l334 lab=modeb}
C {devices/lab_pin.sym} 20 4630 0 1 {name=l335 lab=w9}
C {devices/lab_pin.sym} 20 4600 0 1 {name=l336 lab=vss}
T {tail switch, stack of ten: one 1/1 device would leak 2 nA into the 10 nA tail at ff_hot} 60 4580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 4600 0 0 {name=MSW10 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 4570 0 1 {name=l337 lab=w9}
C {devices/lab_pin.sym} 400 4600 0 0 {name=l338 lab=modeb}
C {devices/lab_pin.sym} 440 4630 0 1 {name=l339 lab=ts}
C {devices/lab_pin.sym} 440 4600 0 1 {name=l340 lab=vss}
T {tail switch, stack of ten: one 1/1 device would leak 2 nA into the 10 nA tail at ff_hot} 480 4580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 4600 0 0 {name=MSC1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 4570 0 1 {name=l400 lab=ts}
C {devices/lab_pin.sym} 820 4600 0 0 {name=l401 lab=mode}
C {devices/lab_pin.sym} 860 4630 0 1 {name=l402 lab=c1}
C {devices/lab_pin.sym} 860 4600 0 1 {name=l403 lab=vss}
T {steers the 30 nA to the dummy pair in CT, stack of ten like MSW} 900 4580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4800 0 0 {name=MSC2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 4770 0 1 {name=l404 lab=c1}
C {devices/lab_pin.sym} -20 4800 0 0 {name=l405 lab=mode}
C {devices/lab_pin.sym} 20 4830 0 1 {name=l406 lab=c2}
C {devices/lab_pin.sym} 20 4800 0 1 {name=l407 lab=vss}
T {closes in CT, stack of ten like MSW: leaks 0.02 nA into the dummy pair in PET} 60 4780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 4800 0 0 {name=MSC3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 4770 0 1 {name=l408 lab=c2}
C {devices/lab_pin.sym} 400 4800 0 0 {name=l409 lab=mode}
C {devices/lab_pin.sym} 440 4830 0 1 {name=l410 lab=c3}
C {devices/lab_pin.sym} 440 4800 0 1 {name=l411 lab=vss}
T {closes in CT, stack of ten like MSW: leaks 0.02 nA into the dummy pair in PET} 480 4780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 4800 0 0 {name=MSC4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 4770 0 1 {name=l412 lab=c3}
C {devices/lab_pin.sym} 820 4800 0 0 {name=l413 lab=mode}
C {devices/lab_pin.sym} 860 4830 0 1 {name=l414 lab=c4}
C {devices/lab_pin.sym} 860 4800 0 1 {name=l415 lab=vss}
T {closes in CT, stack of ten like MSW: leaks 0.02 nA into the dummy pair in PET} 900 4780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 5000 0 0 {name=MSC5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 4970 0 1 {name=l416 lab=c4}
C {devices/lab_pin.sym} -20 5000 0 0 {name=l417 lab=mode}
C {devices/lab_pin.sym} 20 5030 0 1 {name=l418 lab=c5}
C {devices/lab_pin.sym} 20 5000 0 1 {name=l419 lab=vss}
T {closes in CT, stack of ten like MSW: leaks 0.02 nA into the dummy pair in PET} 60 4980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 5000 0 0 {name=MSC6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 4970 0 1 {name=l420 lab=c5}
C {devices/lab_pin.sym} 400 5000 0 0 {name=l421 lab=mode}
C {devices/lab_pin.sym} 440 5030 0 1 {name=l422 lab=c6}
C {devices/lab_pin.sym} 440 5000 0 1 {name=l423 lab=vss}
T {closes in CT, stack of ten like MSW: leaks 0.02 nA into the dummy pair in PET} 480 4980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 5000 0 0 {name=MSC7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 4970 0 1 {name=l424 lab=c6}
C {devices/lab_pin.sym} 820 5000 0 0 {name=l425 lab=mode}
C {devices/lab_pin.sym} 860 5030 0 1 {name=l426 lab=c7}
C {devices/lab_pin.sym} 860 5000 0 1 {name=l427 lab=vss}
T {closes in CT, stack of ten like MSW: leaks 0.02 nA into the dummy pair in PET} 900 4980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 5200 0 0 {name=MSC8 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 5170 0 1 {name=l428 lab=c7}
C {devices/lab_pin.sym} -20 5200 0 0 {name=l429 lab=mode}
C {devices/lab_pin.sym} 20 5230 0 1 {name=l430 lab=c8}
C {devices/lab_pin.sym} 20 5200 0 1 {name=l431 lab=vss}
T {closes in CT, stack of ten like MSW: leaks 0.02 nA into the dummy pair in PET} 60 5180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 5200 0 0 {name=MSC9 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 5170 0 1 {name=l432 lab=c8}
C {devices/lab_pin.sym} 400 5200 0 0 {name=l433 lab=mode}
C {devices/lab_pin.sym} 440 5230 0 1 {name=l434 lab=c9}
C {devices/lab_pin.sym} 440 5200 0 1 {name=l435 lab=vss}
T {closes in CT, stack of ten like MSW: leaks 0.02 nA into the dummy pair in PET} 480 5180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 5200 0 0 {name=MSC10 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 5170 0 1 {name=l436 lab=c9}
C {devices/lab_pin.sym} 820 5200 0 0 {name=l437 lab=mode}
C {devices/lab_pin.sym} 860 5230 0 1 {name=l438 lab=tdum}
C {devices/lab_pin.sym} 860 5200 0 1 {name=l439 lab=vss}
T {closes in CT, stack of ten like MSW: leaks 0.02 nA into the dummy pair in PET} 900 5180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 5400 0 0 {name=M3 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 5370 0 1 {name=l440 lab=a1}
C {devices/lab_pin.sym} -20 5400 0 0 {name=l441 lab=vhold}
C {devices/lab_pin.sym} 20 5430 0 1 {name=l442 lab=tdum}
C {devices/lab_pin.sym} 20 5400 0 1 {name=l443 lab=vss}
T {dummy pair, gates on vhold: in CT it keeps 20 nA in each diode, so a1 and a2 keep their PET poles while the pair runs at 10 nA} 60 5380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 5400 0 0 {name=M4 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 5370 0 1 {name=l444 lab=a2}
C {devices/lab_pin.sym} 400 5400 0 0 {name=l445 lab=vhold}
C {devices/lab_pin.sym} 440 5430 0 1 {name=l446 lab=tdum}
C {devices/lab_pin.sym} 440 5400 0 1 {name=l447 lab=vss}
T {dummy pair, gates on vhold: in CT it keeps 20 nA in each diode, so a1 and a2 keep their PET poles while the pair runs at 10 nA} 480 5380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 5600 0 0 {name=CL4 model=cap_cmim w=60e-6 l=60e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 5570 0 0 {name=l500 lab=zc}
C {devices/lab_pin.sym} 0 5630 0 0 {name=l501 lab=vss}
T {a sixth of CL, 33 pF} 60 5580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 5600 0 0 {name=CL5 model=cap_cmim w=60e-6 l=60e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 5570 0 0 {name=l502 lab=zc}
C {devices/lab_pin.sym} 420 5630 0 0 {name=l503 lab=vss}
T {a sixth of CL, 33 pF} 480 5580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 5600 0 0 {name=CL6 model=cap_cmim w=60e-6 l=60e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 5570 0 0 {name=l504 lab=zc}
C {devices/lab_pin.sym} 840 5630 0 0 {name=l505 lab=vss}
T {a sixth of CL, 33 pF} 900 5580 0 0 0.2 0.2 {}
