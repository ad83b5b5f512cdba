v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -400 -360 0 0 {name=p_vss lab=vss}
C {devices/ipin.sym} -400 -320 0 0 {name=p_ibias lab=ibias}
C {devices/opin.sym} -400 -280 0 0 {name=p_vbp2 lab=vbp2}
C {devices/opin.sym} -400 -240 0 0 {name=p_vbp3 lab=vbp3}
C {devices/opin.sym} -400 -200 0 0 {name=p_vcas lab=vcas}
C {devices/opin.sym} -400 -160 0 0 {name=p_vbn6 lab=vbn6}
C {devices/opin.sym} -400 -120 0 0 {name=p_vref lab=vref}
C {devices/opin.sym} -400 -80 0 0 {name=p_vbp lab=vbp}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MB1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=ibias}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {input diode, 10 uA} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=MB2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l5 lab=p2}
C {devices/lab_pin.sym} 400 0 0 0 {name=l6 lab=ibias}
C {devices/lab_pin.sym} 440 30 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 440 0 0 1 {name=l8 lab=vss}
T {10 uA into the M2 diode} 480 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=MP2 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l9 lab=sp2}
C {devices/lab_pin.sym} 820 0 0 0 {name=l10 lab=p2}
C {devices/lab_pin.sym} 860 30 0 1 {name=l11 lab=p2}
C {devices/lab_pin.sym} 860 0 0 1 {name=l12 lab=vdd}
T {one M2 unit, low Vov keeps MB2 saturated} 900 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=R2 w=0.5e-6 l=960e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 170 0 0 {name=l13 lab=p2}
C {devices/lab_pin.sym} 0 230 0 0 {name=l14 lab=vbp2}
T {500 kOhm with C2: 40 kHz, mirror noise times 70 is filtered} 60 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 200 0 0 {name=C2 model=cap_cmim w=73e-6 l=73e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 0 {name=l15 lab=vbp2}
C {devices/lab_pin.sym} 420 230 0 0 {name=l16 lab=vdd}
T {8 pF to vdd} 480 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 200 0 0 {name=MB3 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 170 0 1 {name=l17 lab=vbp}
C {devices/lab_pin.sym} 820 200 0 0 {name=l18 lab=ibias}
C {devices/lab_pin.sym} 860 230 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 860 200 0 1 {name=l20 lab=vss}
T {10 uA into the M3 diode} 900 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MP3 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} -20 400 0 0 {name=l22 lab=vbp}
C {devices/lab_pin.sym} 20 430 0 1 {name=l23 lab=vbp}
C {devices/lab_pin.sym} 20 400 0 1 {name=l24 lab=vdd}
T {one M3 unit, also the PMOS reference vbp} 60 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 400 0 0 {name=R3 w=0.5e-6 l=960e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 420 370 0 0 {name=l25 lab=vbp}
C {devices/lab_pin.sym} 420 430 0 0 {name=l26 lab=vbp3}
T {500 kOhm with C3: 40 kHz} 480 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 400 0 0 {name=C3 model=cap_cmim w=73e-6 l=73e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 370 0 0 {name=l27 lab=vbp3}
C {devices/lab_pin.sym} 840 430 0 0 {name=l28 lab=vdd}
T {8 pF to vdd} 900 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MPC l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} -20 600 0 0 {name=l30 lab=vbp}
C {devices/lab_pin.sym} 20 630 0 1 {name=l31 lab=vc0}
C {devices/lab_pin.sym} 20 600 0 1 {name=l32 lab=vdd}
T {10 uA} 60 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 600 0 0 {name=MC l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 570 0 1 {name=l33 lab=vc0}
C {devices/lab_pin.sym} 400 600 0 0 {name=l34 lab=vc0}
C {devices/lab_pin.sym} 440 630 0 1 {name=l35 lab=sc}
C {devices/lab_pin.sym} 440 600 0 1 {name=l36 lab=vss}
T {M4 replica at its current density} 480 580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 600 0 0 {name=RS w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 840 570 0 0 {name=l37 lab=sc}
C {devices/lab_pin.sym} 840 630 0 0 {name=l38 lab=vss}
T {20 kOhm: replica source, and so D1, near 0.2 V} 900 580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=RCF w=0.5e-6 l=960e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 770 0 0 {name=l39 lab=vc0}
C {devices/lab_pin.sym} 0 830 0 0 {name=l40 lab=vcas}
T {vcas filter, 500 kOhm} 60 780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 800 0 0 {name=CCF model=cap_cmim w=73e-6 l=73e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 770 0 0 {name=l41 lab=vcas}
C {devices/lab_pin.sym} 420 830 0 0 {name=l42 lab=vss}
T {8 pF: the cascode gate noise otherwise dominates} 480 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 800 0 0 {name=MPR l=1u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 770 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 820 800 0 0 {name=l44 lab=vbp}
C {devices/lab_pin.sym} 860 830 0 1 {name=l45 lab=vref}
C {devices/lab_pin.sym} 860 800 0 1 {name=l46 lab=vdd}
T {30 uA, one M1 finger current} 900 780 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1000 0 0 {name=RO w=2e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 970 0 0 {name=l47 lab=vref}
C {devices/lab_pin.sym} 0 1030 0 0 {name=l48 lab=r1}
T {1.5 kOhm: servo target 45 mV above Vgs1} 60 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1000 0 0 {name=MR l=0.5u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 970 0 1 {name=l49 lab=r1}
C {devices/lab_pin.sym} 400 1000 0 0 {name=l50 lab=r1}
C {devices/lab_pin.sym} 440 1030 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 440 1000 0 1 {name=l52 lab=vss}
T {one finger of M1 at its current density} 480 980 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 1000 0 0 {name=R6 w=0.5e-6 l=960e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 840 970 0 0 {name=l53 lab=ibias}
C {devices/lab_pin.sym} 840 1030 0 0 {name=l54 lab=vbn6}
T {vbn6 filter, 500 kOhm} 900 980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=C6 model=cap_cmim w=73e-6 l=73e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l55 lab=vbn6}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l56 lab=vss}
T {8 pF: M6 noise is 25 times the diode} 60 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 1200 0 0 {name=CP model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l200 lab=pc}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l201 lab=vdd}
T {0.9 pF: holds pc at vdd through the supply ramp} 480 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1200 0 0 {name=MD l=20u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 1170 0 1 {name=l202 lab=pc}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l203 lab=ibias}
C {devices/lab_pin.sym} 860 1230 0 1 {name=l204 lab=vss}
C {devices/lab_pin.sym} 860 1200 0 1 {name=l205 lab=vss}
T {discharges pc, so the filters are bypassed for the first 5 to 10 us} 900 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MPI1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l206 lab=vdd}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l207 lab=pc}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l208 lab=pb}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l209 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1400 0 0 {name=MNI1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 1370 0 1 {name=l210 lab=pb}
C {devices/lab_pin.sym} 400 1400 0 0 {name=l211 lab=pc}
C {devices/lab_pin.sym} 440 1430 0 1 {name=l212 lab=vss}
C {devices/lab_pin.sym} 440 1400 0 1 {name=l213 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1400 0 0 {name=MPI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 1370 0 1 {name=l214 lab=vdd}
C {devices/lab_pin.sym} 820 1400 0 0 {name=l215 lab=pb}
C {devices/lab_pin.sym} 860 1430 0 1 {name=l216 lab=por}
C {devices/lab_pin.sym} 860 1400 0 1 {name=l217 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MNI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l218 lab=por}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l219 lab=pb}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l220 lab=vss}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l221 lab=vss}
T {por is high while pc is} 60 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1600 0 0 {name=MS2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 1570 0 1 {name=l222 lab=p2}
C {devices/lab_pin.sym} 400 1600 0 0 {name=l223 lab=por}
C {devices/lab_pin.sym} 440 1630 0 1 {name=l224 lab=vbp2}
C {devices/lab_pin.sym} 440 1600 0 1 {name=l225 lab=vss}
T {start-up bypass of R2} 480 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1600 0 0 {name=MS3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 1570 0 1 {name=l226 lab=vbp}
C {devices/lab_pin.sym} 820 1600 0 0 {name=l227 lab=por}
C {devices/lab_pin.sym} 860 1630 0 1 {name=l228 lab=vbp3}
C {devices/lab_pin.sym} 860 1600 0 1 {name=l229 lab=vss}
T {start-up bypass of R3} 900 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MSC l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l230 lab=vc0}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l231 lab=por}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l232 lab=vcas}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l233 lab=vss}
T {start-up bypass of RCF, with MSCP} 60 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1800 0 0 {name=MSCP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 1770 0 1 {name=l300 lab=vc0}
C {devices/lab_pin.sym} 820 1800 0 0 {name=l301 lab=pb}
C {devices/lab_pin.sym} 860 1830 0 1 {name=l302 lab=vcas}
C {devices/lab_pin.sym} 860 1800 0 1 {name=l303 lab=vdd}
T {vcas sits near 0.65 V, where MSC alone has too little drive at ss and 1.08 V} 900 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1800 0 0 {name=MS6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 1770 0 1 {name=l234 lab=ibias}
C {devices/lab_pin.sym} 400 1800 0 0 {name=l235 lab=por}
C {devices/lab_pin.sym} 440 1830 0 1 {name=l236 lab=vbn6}
C {devices/lab_pin.sym} 440 1800 0 1 {name=l237 lab=vss}
T {start-up bypass of R6} 480 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 1800 0 0 {name=RP2 w=0.5e-6 l=20.15e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 840 1770 0 0 {name=l238 lab=vdd}
C {devices/lab_pin.sym} 840 1830 0 0 {name=l239 lab=sp2}
T {10.5 kOhm, 70 times Rs, so the M2 mirror keeps its ratio} 900 1780 0 0 0.2 0.2 {}
