v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -280 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -400 -240 0 0 {name=p_vss lab=vss}
C {devices/iopin.sym} -400 -200 0 0 {name=p_pz lab=pz}
C {devices/opin.sym} -400 -160 0 0 {name=p_s1 lab=s1}
C {devices/ipin.sym} -400 -120 0 0 {name=p_iref lab=iref}
C {devices/ipin.sym} -400 -80 0 0 {name=p_mode lab=mode}
C {devices/ipin.sym} -400 -40 0 0 {name=p_vhold lab=vhold}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MI l=1u w=1600u ng=80 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=x}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=pz}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {input, 0.19 mA in weak inversion: pz 0.14 V below out at ss_cold} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=MC l=4u w=160u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l5 lab=s1}
C {devices/lab_pin.sym} 400 0 0 0 {name=l6 lab=vcn}
C {devices/lab_pin.sym} 440 30 0 1 {name=l7 lab=x}
C {devices/lab_pin.sym} 440 0 0 1 {name=l8 lab=vss}
T {cascode, 40 uA, long: MI's ro is only 5 kOhm} 480 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=MP l=4u w=160u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 820 0 0 0 {name=l10 lab=vbp}
C {devices/lab_pin.sym} 860 30 0 1 {name=l11 lab=s1}
C {devices/lab_pin.sym} 860 0 0 1 {name=l12 lab=vdd}
T {load, 40 uA, long and wide: saturated 0.25 V below vdd} 900 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MB l=0.5u w=68u ng=34 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l13 lab=sb}
C {devices/lab_pin.sym} -20 200 0 0 {name=l14 lab=vbl}
C {devices/lab_pin.sym} 20 230 0 1 {name=l15 lab=x}
C {devices/lab_pin.sym} 20 200 0 1 {name=l16 lab=vdd}
T {bleed, 136 uA into x keeps the output branch at 40 uA} 60 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 200 0 0 {name=RB w=10e-6 l=98.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 420 170 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 420 230 0 0 {name=l18 lab=sb}
T {2.6 kOhm, 34 times RBD: bleed noise near 12% of MI's} 480 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 200 0 0 {name=Cs model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 170 0 0 {name=l19 lab=pz}
C {devices/lab_pin.sym} 840 230 0 0 {name=l20 lab=cs_plate}
T {2 pF unit, all of Cs in CT, bottom plate on s1 through RZ} 900 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1240 200 0 0 {name=RZ w=4e-6 l=11e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1240 170 0 0 {name=l300 lab=s1}
C {devices/lab_pin.sym} 1240 230 0 0 {name=l301 lab=cs_plate}
T {about 800 Ohm in series with every Cs unit, several times 1/gm of MI: the zero that Cs makes with MI's gm moves into the left half plane, so s1 no longer steps the wrong way before the loop answers} 1300 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MN0 l=2u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l21 lab=iref}
C {devices/lab_pin.sym} -20 400 0 0 {name=l22 lab=iref}
C {devices/lab_pin.sym} 20 430 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 20 400 0 1 {name=l24 lab=vss}
T {iref diode, 2 uA a finger} 60 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 400 0 0 {name=MN1 l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 370 0 1 {name=l25 lab=pb}
C {devices/lab_pin.sym} 400 400 0 0 {name=l26 lab=iref}
C {devices/lab_pin.sym} 440 430 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 440 400 0 1 {name=l28 lab=vss}
T {4 uA into the bleed diode} 480 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 400 0 0 {name=MN2 l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 370 0 1 {name=l29 lab=pl}
C {devices/lab_pin.sym} 820 400 0 0 {name=l30 lab=iref}
C {devices/lab_pin.sym} 860 430 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 860 400 0 1 {name=l32 lab=vss}
T {4 uA into the load diode} 900 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MBD l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l33 lab=sbd}
C {devices/lab_pin.sym} -20 600 0 0 {name=l34 lab=pb}
C {devices/lab_pin.sym} 20 630 0 1 {name=l35 lab=pb}
C {devices/lab_pin.sym} 20 600 0 1 {name=l36 lab=vdd}
T {one bleed finger} 60 580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 600 0 0 {name=RBD w=0.5e-6 l=168e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 420 570 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 420 630 0 0 {name=l38 lab=sbd}
T {38 times RB} 480 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 600 0 0 {name=MPD l=4u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 570 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 820 600 0 0 {name=l40 lab=pl}
C {devices/lab_pin.sym} 860 630 0 1 {name=l41 lab=pl}
C {devices/lab_pin.sym} 860 600 0 1 {name=l42 lab=vdd}
T {one load finger} 900 580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=RFB w=0.5e-6 l=385e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 770 0 0 {name=l43 lab=pb}
C {devices/lab_pin.sym} 0 830 0 0 {name=l44 lab=vbl}
T {200 kOhm bleed gate filter} 60 780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 800 0 0 {name=CFB model=cap_cmim w=52e-6 l=52e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 770 0 0 {name=l45 lab=vbl}
C {devices/lab_pin.sym} 420 830 0 0 {name=l46 lab=vdd}
T {4 pF: 200 kHz} 480 780 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 800 0 0 {name=RFL w=0.5e-6 l=385e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 840 770 0 0 {name=l47 lab=pl}
C {devices/lab_pin.sym} 840 830 0 0 {name=l48 lab=vbp}
T {200 kOhm load gate filter} 900 780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1000 0 0 {name=CFL model=cap_cmim w=52e-6 l=52e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 970 0 0 {name=l49 lab=vbp}
C {devices/lab_pin.sym} 0 1030 0 0 {name=l50 lab=vdd}
T {4 pF: 200 kHz} 60 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1000 0 0 {name=MPR l=4u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 970 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 400 1000 0 0 {name=l52 lab=vbp}
C {devices/lab_pin.sym} 440 1030 0 1 {name=l53 lab=vcr}
C {devices/lab_pin.sym} 440 1000 0 1 {name=l54 lab=vdd}
T {4 uA into the cascode replica} 480 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1000 0 0 {name=MCR l=4u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 970 0 1 {name=l55 lab=vcr}
C {devices/lab_pin.sym} 820 1000 0 0 {name=l56 lab=vcr}
C {devices/lab_pin.sym} 860 1030 0 1 {name=l57 lab=rt}
C {devices/lab_pin.sym} 860 1000 0 1 {name=l58 lab=vss}
T {one cascode finger at its density} 900 980 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1200 0 0 {name=RT w=0.5e-6 l=86e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l59 lab=rt}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l60 lab=vss}
T {45 kOhm: MI's drain near 0.18 V} 60 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 1200 0 0 {name=RFC w=0.5e-6 l=385e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l61 lab=vcr}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l62 lab=vcn}
T {200 kOhm cascode gate filter} 480 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 1200 0 0 {name=CFC model=cap_cmim w=73e-6 l=73e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 1170 0 0 {name=l63 lab=vcn}
C {devices/lab_pin.sym} 840 1230 0 0 {name=l64 lab=vss}
T {8 pF: MC's 3 pF of Cgs drags its gate along with x. At 2 pF CT lost 2% more of its step.} 900 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1400 0 0 {name=CP1 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1370 0 0 {name=l101 lab=pz}
C {devices/lab_pin.sym} 0 1430 0 0 {name=l102 lab=k}
T {2 pF unit, switched in for PET: the same unit as Cs, so the gain steps by exactly four} 60 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 1400 0 0 {name=CP2 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 1370 0 0 {name=l103 lab=pz}
C {devices/lab_pin.sym} 420 1430 0 0 {name=l104 lab=k}
T {2 pF unit, switched in for PET} 480 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 1400 0 0 {name=CP3 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 1370 0 0 {name=l105 lab=pz}
C {devices/lab_pin.sym} 840 1430 0 0 {name=l106 lab=k}
T {2 pF unit, switched in for PET} 900 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MTN l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l107 lab=k}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l108 lab=modeb}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l109 lab=cs_plate}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l110 lab=vss}
T {PET switch, n side: carries the low half of s1's swing} 60 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1600 0 0 {name=MTP l=0.13u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 1570 0 1 {name=l111 lab=k}
C {devices/lab_pin.sym} 400 1600 0 0 {name=l112 lab=mode}
C {devices/lab_pin.sym} 440 1630 0 1 {name=l113 lab=cs_plate}
C {devices/lab_pin.sym} 440 1600 0 1 {name=l114 lab=vdd}
T {PET switch, p side: at most 600 Ohm with MTN over the swing at ss_cold, under 1 ns against 1.5 pF. Its injection leaves pz alone.} 480 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1600 0 0 {name=MH l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 1570 0 1 {name=l115 lab=k}
C {devices/lab_pin.sym} 820 1600 0 0 {name=l116 lab=modeb}
C {devices/lab_pin.sym} 860 1630 0 1 {name=l117 lab=vhold}
C {devices/lab_pin.sym} 860 1600 0 1 {name=l118 lab=vdd}
T {CT hold: k on the baseline reference, so a change of mode moves s1 by 3 times the loop offset} 900 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MMN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l119 lab=modeb}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l120 lab=mode}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l121 lab=vss}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l122 lab=vss}
T {mode inverter} 60 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1800 0 0 {name=MMP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 1770 0 1 {name=l123 lab=vdd}
C {devices/lab_pin.sym} 400 1800 0 0 {name=l124 lab=mode}
C {devices/lab_pin.sym} 440 1830 0 1 {name=l125 lab=modeb}
C {devices/lab_pin.sym} 440 1800 0 1 {name=l126 lab=vdd}
T {mode inverter} 480 1780 0 0 0.2 0.2 {}
