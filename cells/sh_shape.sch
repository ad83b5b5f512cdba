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
C {devices/ipin.sym} -400 -120 0 0 {name=p_mode lab=mode}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN0 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=iref}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=iref}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {reference diode, 10 uA} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=MN1 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l5 lab=pd}
C {devices/lab_pin.sym} 400 0 0 0 {name=l6 lab=iref}
C {devices/lab_pin.sym} 440 30 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 440 0 0 1 {name=l8 lab=vss}
T {10 uA into the PMOS diode} 480 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=MPD l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 820 0 0 0 {name=l10 lab=pd}
C {devices/lab_pin.sym} 860 30 0 1 {name=l11 lab=pd}
C {devices/lab_pin.sym} 860 0 0 1 {name=l12 lab=vdd}
T {PMOS diode, one 10 uA unit} 900 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MPT l=1u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} -20 200 0 0 {name=l14 lab=pd}
C {devices/lab_pin.sym} 20 230 0 1 {name=l15 lab=t}
C {devices/lab_pin.sym} 20 200 0 1 {name=l16 lab=vdd}
T {tail, 30 uA} 60 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 200 0 0 {name=MPL l=1u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 170 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 400 200 0 0 {name=l18 lab=pd}
C {devices/lab_pin.sym} 440 230 0 1 {name=l19 lab=so}
C {devices/lab_pin.sym} 440 200 0 1 {name=l20 lab=vdd}
T {output load, 30 uA: slews so at 20 V/us} 480 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 200 0 0 {name=MPV l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 170 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 820 200 0 0 {name=l22 lab=pd}
C {devices/lab_pin.sym} 860 230 0 1 {name=l23 lab=rv}
C {devices/lab_pin.sym} 860 200 0 1 {name=l24 lab=vdd}
T {2.5 uA into RV} 900 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=RV w=0.5e-6 l=240e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 370 0 0 {name=l25 lab=rv}
C {devices/lab_pin.sym} 0 430 0 0 {name=l26 lab=vss}
T {125 kOhm: so rests near 0.40 V} 60 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 400 0 0 {name=RVF w=0.5e-6 l=1900e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 420 370 0 0 {name=l27 lab=rv}
C {devices/lab_pin.sym} 420 430 0 0 {name=l28 lab=vp}
T {1 MOhm with CVF: the reference is quiet above 30 kHz} 480 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 400 0 0 {name=CVF model=cap_cmim w=57e-6 l=57e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 370 0 0 {name=l29 lab=vp}
C {devices/lab_pin.sym} 840 430 0 0 {name=l30 lab=vss}
T {5 pF} 900 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M1 l=0.5u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l31 lab=t}
C {devices/lab_pin.sym} -20 600 0 0 {name=l32 lab=vg}
C {devices/lab_pin.sym} 20 630 0 1 {name=l33 lab=d1}
C {devices/lab_pin.sym} 20 600 0 1 {name=l34 lab=vdd}
T {input pair, 15 uA each in weak inversion} 60 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 600 0 0 {name=M2 l=0.5u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 570 0 1 {name=l35 lab=t}
C {devices/lab_pin.sym} 400 600 0 0 {name=l36 lab=vp}
C {devices/lab_pin.sym} 440 630 0 1 {name=l37 lab=n1}
C {devices/lab_pin.sym} 440 600 0 1 {name=l38 lab=vdd}
T {input pair, reference side} 480 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 600 0 0 {name=M3 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 570 0 1 {name=l39 lab=d1}
C {devices/lab_pin.sym} 820 600 0 0 {name=l40 lab=d1}
C {devices/lab_pin.sym} 860 630 0 1 {name=l41 lab=vss}
C {devices/lab_pin.sym} 860 600 0 1 {name=l42 lab=vss}
T {mirror diode} 900 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=M4 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l43 lab=n1}
C {devices/lab_pin.sym} -20 800 0 0 {name=l44 lab=d1}
C {devices/lab_pin.sym} 20 830 0 1 {name=l45 lab=vss}
C {devices/lab_pin.sym} 20 800 0 1 {name=l46 lab=vss}
T {mirror, first-stage output} 60 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 800 0 0 {name=MO l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 770 0 1 {name=l47 lab=so}
C {devices/lab_pin.sym} 400 800 0 0 {name=l48 lab=n1}
C {devices/lab_pin.sym} 440 830 0 1 {name=l49 lab=vss}
C {devices/lab_pin.sym} 440 800 0 1 {name=l50 lab=vss}
T {output stage, 30 uA at M4's current density} 480 780 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 800 0 0 {name=RZ w=1e-6 l=26.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 840 770 0 0 {name=l51 lab=n1}
C {devices/lab_pin.sym} 840 830 0 0 {name=l52 lab=z}
T {7 kOhm: puts the Miller zero in the left half-plane near the crossover} 900 780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1000 0 0 {name=CC model=cap_cmim w=25.6e-6 l=25.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 970 0 0 {name=l53 lab=z}
C {devices/lab_pin.sym} 0 1030 0 0 {name=l54 lab=so}
T {1 pF: 60 deg in PET, where the feedback factor is highest} 60 980 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 1000 0 0 {name=RP1 w=1e-6 l=24.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 420 970 0 0 {name=l55 lab=s1}
C {devices/lab_pin.sym} 420 1030 0 0 {name=l56 lab=b1}
T {6.5 kOhm: first pole, 36 ns with the units and the bank} 480 980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 1000 0 0 {name=C10 model=cap_cmim w=18.1e-6 l=18.1e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 970 0 0 {name=l57 lab=b1}
C {devices/lab_pin.sym} 840 1030 0 0 {name=l58 lab=q10}
T {trim bit 0, 9% of the nominal 5.5 pF} 900 980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=C11 model=cap_cmim w=25.6e-6 l=25.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l59 lab=b1}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l60 lab=q11}
T {trim bit 1} 60 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 1200 0 0 {name=C12 model=cap_cmim w=36.3e-6 l=36.3e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l61 lab=b1}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l62 lab=q12}
T {trim bit 2} 480 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1200 0 0 {name=MS10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 1170 0 1 {name=l63 lab=q10}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l64 lab=tp0}
C {devices/lab_pin.sym} 860 1230 0 1 {name=l65 lab=vss}
C {devices/lab_pin.sym} 860 1200 0 1 {name=l66 lab=vss}
T {bank switch, 1 ns against its capacitor} 900 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MS11 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l67 lab=q11}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l68 lab=tp1}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l69 lab=vss}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l70 lab=vss}
T {bank switch} 60 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1400 0 0 {name=MS12 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 1370 0 1 {name=l71 lab=q12}
C {devices/lab_pin.sym} 400 1400 0 0 {name=l72 lab=tp2}
C {devices/lab_pin.sym} 440 1430 0 1 {name=l73 lab=vss}
C {devices/lab_pin.sym} 440 1400 0 1 {name=l74 lab=vss}
T {bank switch} 480 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 1400 0 0 {name=CU0 model=cap_cmim w=25.6e-6 l=25.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 1370 0 0 {name=l75 lab=b1}
C {devices/lab_pin.sym} 840 1430 0 0 {name=l76 lab=vg}
T {input unit, 1 pF, always on vg} 900 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1600 0 0 {name=CU1 model=cap_cmim w=25.6e-6 l=25.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1570 0 0 {name=l77 lab=b1}
C {devices/lab_pin.sym} 0 1630 0 0 {name=l78 lab=k1}
T {input unit, on vg in CT, on vss in PET} 60 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 1600 0 0 {name=CU2 model=cap_cmim w=25.6e-6 l=25.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 1570 0 0 {name=l79 lab=b1}
C {devices/lab_pin.sym} 420 1630 0 0 {name=l80 lab=k2}
T {input unit, switched by mode} 480 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 1600 0 0 {name=CU3 model=cap_cmim w=25.6e-6 l=25.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 1570 0 0 {name=l81 lab=b1}
C {devices/lab_pin.sym} 840 1630 0 0 {name=l82 lab=k3}
T {input unit, switched by mode} 900 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MV1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l83 lab=k1}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l84 lab=mode}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l85 lab=vg}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l86 lab=vss}
T {to vg in CT} 60 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1800 0 0 {name=MV2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 1770 0 1 {name=l87 lab=k2}
C {devices/lab_pin.sym} 400 1800 0 0 {name=l88 lab=mode}
C {devices/lab_pin.sym} 440 1830 0 1 {name=l89 lab=vg}
C {devices/lab_pin.sym} 440 1800 0 1 {name=l90 lab=vss}
T {to vg in CT} 480 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1800 0 0 {name=MV3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 1770 0 1 {name=l91 lab=k3}
C {devices/lab_pin.sym} 820 1800 0 0 {name=l92 lab=mode}
C {devices/lab_pin.sym} 860 1830 0 1 {name=l93 lab=vg}
C {devices/lab_pin.sym} 860 1800 0 1 {name=l94 lab=vss}
T {to vg in CT} 900 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2000 0 0 {name=MG1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1970 0 1 {name=l95 lab=k1}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l96 lab=modeb}
C {devices/lab_pin.sym} 20 2030 0 1 {name=l97 lab=vss}
C {devices/lab_pin.sym} 20 2000 0 1 {name=l98 lab=vss}
T {to vss in PET, so b1 sees four units in both modes} 60 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 2000 0 0 {name=MG2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 1970 0 1 {name=l99 lab=k2}
C {devices/lab_pin.sym} 400 2000 0 0 {name=l100 lab=modeb}
C {devices/lab_pin.sym} 440 2030 0 1 {name=l101 lab=vss}
C {devices/lab_pin.sym} 440 2000 0 1 {name=l102 lab=vss}
T {to vss in PET} 480 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2000 0 0 {name=MG3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 1970 0 1 {name=l103 lab=k3}
C {devices/lab_pin.sym} 820 2000 0 0 {name=l104 lab=modeb}
C {devices/lab_pin.sym} 860 2030 0 1 {name=l105 lab=vss}
C {devices/lab_pin.sym} 860 2000 0 1 {name=l106 lab=vss}
T {to vss in PET} 900 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2200 0 0 {name=MIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2170 0 1 {name=l107 lab=vdd}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l108 lab=mode}
C {devices/lab_pin.sym} 20 2230 0 1 {name=l109 lab=modeb}
C {devices/lab_pin.sym} 20 2200 0 1 {name=l110 lab=vdd}
T {mode inverter} 60 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 2200 0 0 {name=MIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 2170 0 1 {name=l111 lab=modeb}
C {devices/lab_pin.sym} 400 2200 0 0 {name=l112 lab=mode}
C {devices/lab_pin.sym} 440 2230 0 1 {name=l113 lab=vss}
C {devices/lab_pin.sym} 440 2200 0 1 {name=l114 lab=vss}
T {mode inverter} 480 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 2200 0 0 {name=CF model=cap_cmim w=13.6e-6 l=13.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 2170 0 0 {name=l115 lab=so}
C {devices/lab_pin.sym} 840 2230 0 0 {name=l116 lab=vg}
T {0.28 pF: PET gain 2 mV/fC at N = 25} 900 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2400 0 0 {name=RF w=0.5e-6 l=102e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 2370 0 0 {name=l117 lab=so}
C {devices/lab_pin.sym} 0 2430 0 0 {name=l118 lab=vg}
T {54 kOhm, second pole with CF; sets so's DC to vp} 60 2380 0 0 0.2 0.2 {}
