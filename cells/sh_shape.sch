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
C {sg13g2_pr/rppd.sym} 840 200 0 0 {name=RT w=0.5e-6 l=770e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 840 170 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 840 230 0 0 {name=l22 lab=rv}
T {400 kOhm: a divider, so the reference matches to the resistors' 1%} 900 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=RV w=0.5e-6 l=385e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 370 0 0 {name=l23 lab=rv}
C {devices/lab_pin.sym} 0 430 0 0 {name=l24 lab=vss}
T {200 kOhm: so rests at a third of vdd} 60 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 400 0 0 {name=RVF w=0.5e-6 l=1900e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 420 370 0 0 {name=l25 lab=rv}
C {devices/lab_pin.sym} 420 430 0 0 {name=l26 lab=vp}
T {1 MOhm with CVF: the reference is quiet above 30 kHz} 480 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 400 0 0 {name=CVF model=cap_cmim w=57e-6 l=57e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 370 0 0 {name=l27 lab=vp}
C {devices/lab_pin.sym} 840 430 0 0 {name=l28 lab=vss}
T {5 pF} 900 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M1 l=0.5u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l29 lab=t}
C {devices/lab_pin.sym} -20 600 0 0 {name=l30 lab=vg}
C {devices/lab_pin.sym} 20 630 0 1 {name=l31 lab=d1}
C {devices/lab_pin.sym} 20 600 0 1 {name=l32 lab=vdd}
T {input pair, 15 uA each in weak inversion} 60 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 600 0 0 {name=M2 l=0.5u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 570 0 1 {name=l33 lab=t}
C {devices/lab_pin.sym} 400 600 0 0 {name=l34 lab=vp}
C {devices/lab_pin.sym} 440 630 0 1 {name=l35 lab=n1}
C {devices/lab_pin.sym} 440 600 0 1 {name=l36 lab=vdd}
T {input pair, reference side} 480 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 600 0 0 {name=M3 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 570 0 1 {name=l37 lab=d1}
C {devices/lab_pin.sym} 820 600 0 0 {name=l38 lab=d1}
C {devices/lab_pin.sym} 860 630 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 860 600 0 1 {name=l40 lab=vss}
T {mirror diode} 900 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=M4 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l41 lab=n1}
C {devices/lab_pin.sym} -20 800 0 0 {name=l42 lab=d1}
C {devices/lab_pin.sym} 20 830 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 20 800 0 1 {name=l44 lab=vss}
T {mirror, first-stage output} 60 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 800 0 0 {name=MO l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 770 0 1 {name=l45 lab=so}
C {devices/lab_pin.sym} 400 800 0 0 {name=l46 lab=n1}
C {devices/lab_pin.sym} 440 830 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 440 800 0 1 {name=l48 lab=vss}
T {output stage, 30 uA at M4's current density} 480 780 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 800 0 0 {name=RZ w=1e-6 l=26.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 840 770 0 0 {name=l49 lab=n1}
C {devices/lab_pin.sym} 840 830 0 0 {name=l50 lab=z}
T {7 kOhm: puts the Miller zero in the left half-plane near the crossover} 900 780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1000 0 0 {name=CC model=cap_cmim w=15.2e-6 l=15.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 970 0 0 {name=l51 lab=z}
C {devices/lab_pin.sym} 0 1030 0 0 {name=l52 lab=so}
T {0.35 pF, the Miller capacitor in CT} 60 980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 1000 0 0 {name=CC2 model=cap_cmim w=20.6e-6 l=20.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 970 0 0 {name=l53 lab=z2}
C {devices/lab_pin.sym} 420 1030 0 0 {name=l54 lab=so}
T {0.65 pF more in PET, where the feedback factor is three times CT's} 480 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1000 0 0 {name=MC2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 970 0 1 {name=l55 lab=z}
C {devices/lab_pin.sym} 820 1000 0 0 {name=l56 lab=modeb}
C {devices/lab_pin.sym} 860 1030 0 1 {name=l57 lab=z2}
C {devices/lab_pin.sym} 860 1000 0 1 {name=l58 lab=vss}
T {connects CC2 in PET, 0.3 ns against it} 900 980 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1200 0 0 {name=RP1 w=1e-6 l=24.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l59 lab=s1}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l60 lab=b1}
T {6.5 kOhm: first pole, 36 ns with the units and the bank} 60 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 1200 0 0 {name=C10 model=cap_cmim w=18.1e-6 l=18.1e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l61 lab=b1}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l62 lab=q10}
T {trim bit 0, 9% of the nominal 5.5 pF} 480 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 1200 0 0 {name=C11 model=cap_cmim w=25.6e-6 l=25.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 1170 0 0 {name=l63 lab=b1}
C {devices/lab_pin.sym} 840 1230 0 0 {name=l64 lab=q11}
T {trim bit 1} 900 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1400 0 0 {name=C12 model=cap_cmim w=36.3e-6 l=36.3e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1370 0 0 {name=l65 lab=b1}
C {devices/lab_pin.sym} 0 1430 0 0 {name=l66 lab=q12}
T {trim bit 2} 60 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1400 0 0 {name=MS10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 1370 0 1 {name=l67 lab=q10}
C {devices/lab_pin.sym} 400 1400 0 0 {name=l68 lab=tp0}
C {devices/lab_pin.sym} 440 1430 0 1 {name=l69 lab=vss}
C {devices/lab_pin.sym} 440 1400 0 1 {name=l70 lab=vss}
T {bank switch, 1 ns against its capacitor} 480 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1400 0 0 {name=MS11 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 1370 0 1 {name=l71 lab=q11}
C {devices/lab_pin.sym} 820 1400 0 0 {name=l72 lab=tp1}
C {devices/lab_pin.sym} 860 1430 0 1 {name=l73 lab=vss}
C {devices/lab_pin.sym} 860 1400 0 1 {name=l74 lab=vss}
T {bank switch} 900 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MS12 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l75 lab=q12}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l76 lab=tp2}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l77 lab=vss}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l78 lab=vss}
T {bank switch} 60 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 1600 0 0 {name=CU0 model=cap_cmim w=25.6e-6 l=25.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 1570 0 0 {name=l79 lab=b1}
C {devices/lab_pin.sym} 420 1630 0 0 {name=l80 lab=vg}
T {input unit, 1 pF, always on vg} 480 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 1600 0 0 {name=CU1 model=cap_cmim w=25.6e-6 l=25.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 1570 0 0 {name=l81 lab=b1}
C {devices/lab_pin.sym} 840 1630 0 0 {name=l82 lab=k1}
T {input unit, on vg in CT, on vss in PET} 900 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1800 0 0 {name=CU2 model=cap_cmim w=25.6e-6 l=25.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1770 0 0 {name=l83 lab=b1}
C {devices/lab_pin.sym} 0 1830 0 0 {name=l84 lab=k2}
T {input unit, switched by mode} 60 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 1800 0 0 {name=CU3 model=cap_cmim w=25.6e-6 l=25.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 1770 0 0 {name=l85 lab=b1}
C {devices/lab_pin.sym} 420 1830 0 0 {name=l86 lab=k3}
T {input unit, switched by mode} 480 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1800 0 0 {name=MV1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 1770 0 1 {name=l87 lab=k1}
C {devices/lab_pin.sym} 820 1800 0 0 {name=l88 lab=mode}
C {devices/lab_pin.sym} 860 1830 0 1 {name=l89 lab=vg}
C {devices/lab_pin.sym} 860 1800 0 1 {name=l90 lab=vss}
T {to vg in CT} 900 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2000 0 0 {name=MV2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1970 0 1 {name=l91 lab=k2}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l92 lab=mode}
C {devices/lab_pin.sym} 20 2030 0 1 {name=l93 lab=vg}
C {devices/lab_pin.sym} 20 2000 0 1 {name=l94 lab=vss}
T {to vg in CT} 60 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 2000 0 0 {name=MV3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 1970 0 1 {name=l95 lab=k3}
C {devices/lab_pin.sym} 400 2000 0 0 {name=l96 lab=mode}
C {devices/lab_pin.sym} 440 2030 0 1 {name=l97 lab=vg}
C {devices/lab_pin.sym} 440 2000 0 1 {name=l98 lab=vss}
T {to vg in CT} 480 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2000 0 0 {name=MG1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 1970 0 1 {name=l99 lab=k1}
C {devices/lab_pin.sym} 820 2000 0 0 {name=l100 lab=modeb}
C {devices/lab_pin.sym} 860 2030 0 1 {name=l101 lab=vss}
C {devices/lab_pin.sym} 860 2000 0 1 {name=l102 lab=vss}
T {to vss in PET, so b1 sees four units in both modes} 900 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2200 0 0 {name=MG2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2170 0 1 {name=l103 lab=k2}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l104 lab=modeb}
C {devices/lab_pin.sym} 20 2230 0 1 {name=l105 lab=vss}
C {devices/lab_pin.sym} 20 2200 0 1 {name=l106 lab=vss}
T {to vss in PET} 60 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 2200 0 0 {name=MG3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 2170 0 1 {name=l107 lab=k3}
C {devices/lab_pin.sym} 400 2200 0 0 {name=l108 lab=modeb}
C {devices/lab_pin.sym} 440 2230 0 1 {name=l109 lab=vss}
C {devices/lab_pin.sym} 440 2200 0 1 {name=l110 lab=vss}
T {to vss in PET} 480 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 2200 0 0 {name=MIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 2170 0 1 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 820 2200 0 0 {name=l112 lab=mode}
C {devices/lab_pin.sym} 860 2230 0 1 {name=l113 lab=modeb}
C {devices/lab_pin.sym} 860 2200 0 1 {name=l114 lab=vdd}
T {mode inverter} 900 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=MIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l115 lab=modeb}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l116 lab=mode}
C {devices/lab_pin.sym} 20 2430 0 1 {name=l117 lab=vss}
C {devices/lab_pin.sym} 20 2400 0 1 {name=l118 lab=vss}
T {mode inverter} 60 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 2400 0 0 {name=CF model=cap_cmim w=13.6e-6 l=13.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 2370 0 0 {name=l119 lab=so}
C {devices/lab_pin.sym} 420 2430 0 0 {name=l120 lab=vg}
T {0.28 pF: PET gain 2 mV/fC at N = 25} 480 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 2400 0 0 {name=RF w=0.5e-6 l=102e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 840 2370 0 0 {name=l121 lab=so}
C {devices/lab_pin.sym} 840 2430 0 0 {name=l122 lab=vg}
T {54 kOhm, second pole with CF; sets so's DC to vp} 900 2380 0 0 0.2 0.2 {}
