v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist gercap_channel"
template="name=x1"
spice_sym_def="tcleval(* gercap_channel and its parts, from [set gercap_root [file normalize [file dirname [abs_sym_path gercap_channel.sym]]/..]]
.include $gercap_root/spice/gercap_channel.spice
.include $gercap_root/spice/gercap_analog.spice
.include $gercap_root/spice/pz_array.spice
.include $gercap_root/build/xschem/pz_decoder_cosim.spice
.include $gercap_root/build/xschem/csa_core.spice
.include $gercap_root/build/xschem/csa_bias.spice
.include $gercap_root/build/xschem/mf_unit.spice
.include $gercap_root/build/xschem/pz_switch.spice
.include $gercap_root/build/xschem/dark_servo.spice
)"
}
V {}
S {}
E {}
L 4 -80 -140 80 -140 {}
L 4 -80 100 80 100 {}
L 4 -80 -140 -80 100 {}
L 4 80 -140 80 100 {}
L 4 0 -160 0 -140 {}
T {vdd} 5 -135 0 0 0.15 0.15 {}
L 4 0 100 0 120 {}
T {vss} 5 85 0 0 0.15 0.15 {}
L 4 -100 -120 -80 -120 {}
T {in} -75 -126 0 0 0.15 0.15 {}
L 4 80 -120 100 -120 {}
T {out} 75 -126 0 1 0.15 0.15 {}
L 4 80 -80 100 -80 {}
T {pz} 75 -86 0 1 0.15 0.15 {}
L 4 -100 -80 -80 -80 {}
T {ibias} -75 -86 0 0 0.15 0.15 {}
L 4 -100 -20 -80 -20 {}
T {n0} -75 -26 0 0 0.15 0.15 {}
L 4 -100 0 -80 0 {}
T {n1} -75 -6 0 0 0.15 0.15 {}
L 4 -100 20 -80 20 {}
T {n2} -75 14 0 0 0.15 0.15 {}
L 4 -100 40 -80 40 {}
T {n3} -75 34 0 0 0.15 0.15 {}
L 4 -100 60 -80 60 {}
T {n4} -75 54 0 0 0.15 0.15 {}
L 4 -100 80 -80 80 {}
T {n5} -75 74 0 0 0.15 0.15 {}
B 5 -2.5 -162.5 2.5 -157.5 {name=vdd dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
B 5 -102.5 -122.5 -97.5 -117.5 {name=in dir=in}
B 5 97.5 -122.5 102.5 -117.5 {name=out dir=out}
B 5 97.5 -82.5 102.5 -77.5 {name=pz dir=out}
B 5 -102.5 -82.5 -97.5 -77.5 {name=ibias dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=n0 dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=n1 dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=n2 dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=n3 dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=n4 dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=n5 dir=in}
T {@symname} -60 -30 0 0 0.25 0.25 {}
T {@name} 85 -160 0 0 0.2 0.2 {}
