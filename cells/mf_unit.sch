v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p_s lab=s}
C {devices/iopin.sym} -400 -360 0 0 {name=p_d lab=d}
C {devices/ipin.sym} -400 -320 0 0 {name=p_g lab=g}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mf l=0.3u w=60u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=s}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=g}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=d}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=s}
T {W/L 200 at the lowest-threshold PMOS length: vgf stays above 0.1 V at 60 nA} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 0 0 0 {name=Cf model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 lab=d}
C {devices/lab_pin.sym} 420 30 0 0 {name=l6 lab=s}
T {1.00 pF, bottom plate on the driven source side} 480 -20 0 0 0.2 0.2 {}
