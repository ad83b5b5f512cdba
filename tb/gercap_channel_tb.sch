v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {gercap_channel.sym} 0 0 0 0 {name=x1}
C {devices/lab_pin.sym} 0 -160 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 0 120 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} -100 -120 0 0 {name=l3 lab=in}
C {devices/lab_pin.sym} -100 -80 0 0 {name=l4 lab=ibias}
C {devices/lab_pin.sym} -100 -20 0 0 {name=l5 lab=n0}
C {devices/lab_pin.sym} -100 0 0 0 {name=l6 lab=n1}
C {devices/lab_pin.sym} -100 20 0 0 {name=l7 lab=n2}
C {devices/lab_pin.sym} -100 40 0 0 {name=l8 lab=n3}
C {devices/lab_pin.sym} -100 60 0 0 {name=l9 lab=n4}
C {devices/lab_pin.sym} -100 80 0 0 {name=l10 lab=n5}
C {devices/lab_pin.sym} 100 -120 0 1 {name=l11 lab=out}
C {devices/lab_pin.sym} 100 -80 0 1 {name=l12 lab=pz}
C {devices/vsource.sym} -900 -400 0 0 {name=Vvdd value="pwl(0 0 1u 1.2)"}
C {devices/lab_pin.sym} -900 -430 0 0 {name=l13 lab=vdd}
C {devices/gnd.sym} -900 -370 0 0 {name=g1 lab=0}
C {devices/vsource.sym} -780 -400 0 0 {name=Vvss value=0}
C {devices/lab_pin.sym} -780 -430 0 0 {name=l14 lab=vss}
C {devices/gnd.sym} -780 -370 0 0 {name=g2 lab=0}
C {devices/isource.sym} -660 -400 0 0 {name=Ibias value="pwl(0 0 1u 10u)"}
C {devices/lab_pin.sym} -660 -430 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} -660 -370 0 0 {name=l16 lab=ibias}
C {devices/capa.sym} -900 -160 0 0 {name=Cdetector value=3.7p m=1}
C {devices/lab_pin.sym} -900 -190 0 0 {name=l17 lab=in}
C {devices/lab_pin.sym} -900 -130 0 0 {name=l18 lab=vss}
C {devices/capa.sym} -780 -160 0 0 {name=Cparasitic value=1.6p m=1}
C {devices/lab_pin.sym} -780 -190 0 0 {name=l19 lab=in}
C {devices/lab_pin.sym} -780 -130 0 0 {name=l20 lab=vss}
C {devices/isource.sym} -660 -160 0 0 {name=Idark value=35n}
C {devices/lab_pin.sym} -660 -190 0 0 {name=l21 lab=in}
C {devices/lab_pin.sym} -660 -130 0 0 {name=l22 lab=vss}
C {devices/vsource.sym} -900 80 0 0 {name=Vstep value="pwl(0 0 40u 0 40.001u -50m)"}
C {devices/lab_pin.sym} -900 50 0 0 {name=l23 lab=step}
C {devices/lab_pin.sym} -900 110 0 0 {name=l24 lab=vss}
C {devices/res.sym} -780 80 0 0 {name=Rsource value=50 m=1}
C {devices/lab_pin.sym} -780 50 0 0 {name=l25 lab=step}
C {devices/lab_pin.sym} -780 110 0 0 {name=l26 lab=drive}
C {devices/capa.sym} -660 80 0 0 {name=Cinject value=1p m=1}
C {devices/lab_pin.sym} -660 50 0 0 {name=l27 lab=drive}
C {devices/lab_pin.sym} -660 110 0 0 {name=l28 lab=in}
C {sg13g2_pr/rppd.sym} 300 -40 0 0 {name=Rload w=1e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 -70 0 0 {name=l29 lab=pz}
C {devices/lab_pin.sym} 300 -10 0 0 {name=l30 lab=vss}
C {devices/res.sym} -420 300 0 0 {name=Rn0 value=1k m=1}
C {devices/lab_pin.sym} -420 270 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} -420 330 0 0 {name=l32 lab=n0}
C {devices/res.sym} -360 300 0 0 {name=Rn1 value=1k m=1}
C {devices/lab_pin.sym} -360 270 0 0 {name=l33 lab=vss}
C {devices/lab_pin.sym} -360 330 0 0 {name=l34 lab=n1}
C {devices/res.sym} -300 300 0 0 {name=Rn2 value=1k m=1}
C {devices/lab_pin.sym} -300 270 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} -300 330 0 0 {name=l36 lab=n2}
C {devices/res.sym} -240 300 0 0 {name=Rn3 value=1k m=1}
C {devices/lab_pin.sym} -240 270 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} -240 330 0 0 {name=l38 lab=n3}
C {devices/res.sym} -180 300 0 0 {name=Rn4 value=1k m=1}
C {devices/lab_pin.sym} -180 270 0 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} -180 330 0 0 {name=l40 lab=n4}
C {devices/res.sym} -120 300 0 0 {name=Rn5 value=1k m=1}
C {devices/lab_pin.sym} -120 270 0 0 {name=l41 lab=vss}
C {devices/lab_pin.sym} -120 330 0 0 {name=l42 lab=n5}
T {GERCAP channel testbench: supply ramp, 50 fC at 40 us, N = 25, pz into 2 kOhm of rppd} -900 -560 0 0 0.4 0.4 {}
T {Netlist with make tb, which also builds the leaf netlists and the decoder that the symbol includes.} -900 -510 0 0 0.25 0.25 {}
T {Run in build/xschem beside the kit's .spiceinit with PDK=ihp-sg13g2: ngspice -b gercap_channel_tb.spice} -900 -480 0 0 0.25 0.25 {}
T {APD 3.7 pF, 1.6 pF of bump, pad and wire, 35 nA of dark current (its shot noise matters only in .noise)} -900 -240 0 0 0.2 0.2 {}
T {50 fC: a -50 mV step through 50 Ohm into 1 pF, 1 ns edge} -900 0 0 0 0.2 0.2 {}
T {code pins n[5:0] = 011001 through 1 kOhm} -420 380 0 0 0.2 0.2 {}
C {devices/code_shown.sym} 300 -400 0 0 {name=MODELS only_toplevel=true value=".lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.option reltol=1e-4 method=gear"}
C {devices/code_shown.sym} 300 120 0 0 {name=CONTROL only_toplevel=true value=".control
set num_threads=1
save v(out) v(pz)
tran 1n 41.1u 29u 10n
meas tran pz_base avg v(pz) from=39u to=40u
meas tran pz_peak max v(pz) from=40u to=41.1u
meas tran out_base avg v(out) from=39u to=40u
meas tran out_peak max v(out) from=40u to=41.1u
let pz_pulse_mv = (pz_peak - pz_base) * 1000
let out_pulse_mv = (out_peak - out_base) * 1000
print pz_pulse_mv out_pulse_mv
wrdata gercap_channel_tb.dat v(out) v(pz)
.endc"}
