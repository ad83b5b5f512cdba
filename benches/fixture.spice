* GERCAP testbench fixture

* APD pixel with its dark current and input parasitics
* The dark current is drawn out of the input, so Mf carries it from out.
* Its shot noise comes from a diode forced to the same current, which is
* 2qI at any temperature; a 1 uF coupling hands the noise current to the
* input without moving the operating point.
.subckt apd_detector in vss cdet=3.7p idark=35n
cdetector in vss {cdet}
cparasitic in vss 1.6p
idark in vss {idark}
ishot vss shot {idark}
dshot shot vss shot_diode
cshot shot sense 1u
vsense sense vss 0
fshot in vss vsense 1
.model shot_diode d is=1e-14 n=1
.ends apd_detector

* charge injection through 1 pF, 50 Ohm source, 1 ns edge
* A negative step of q/1p at t0 injects the negative charge q.
.subckt injector in vss q=50f t0=100n
vstep step vss pwl(0 0 {t0} 0 {t0 + 1n} {-q / 1p})
rsource step drive 50
cinject drive in 1p
.ends injector

* shaper input stand-in, 2 kOhm of rppd
.subckt pz_load pz vss
xload pz vss vss rppd w=1e-6 l=7.5e-6 b=0 m=1
.ends pz_load

* static code pins for N, 1 kOhm source each
* Codes outside 0 to 63 are limited first, because the pins would wrap.
.subckt code_pins n0 n1 n2 n3 n4 n5 vdd vss npz=25
.param code={max(0, min(63, floor(npz + 0.5)))}
e0 level0 vss vdd vss {floor(code / 1) - 2 * floor(code / 2)}
e1 level1 vss vdd vss {floor(code / 2) - 2 * floor(code / 4)}
e2 level2 vss vdd vss {floor(code / 4) - 2 * floor(code / 8)}
e3 level3 vss vdd vss {floor(code / 8) - 2 * floor(code / 16)}
e4 level4 vss vdd vss {floor(code / 16) - 2 * floor(code / 32)}
e5 level5 vss vdd vss {floor(code / 32) - 2 * floor(code / 64)}
r0 level0 n0 1k
r1 level1 n1 1k
r2 level2 n2 1k
r3 level3 n3 1k
r4 level4 n4 1k
r5 level5 n5 1k
.ends code_pins

* thermometer enables in place of the decoder
* The decoder runs only in a transient, so operating-point, AC and noise
* benches set the enables from N here, exactly as the decoder would.
.subckt thermometer en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 vdd vss npz=25
.param count={max(0, min(30, floor(npz + 0.5) - 10))}
e0 en0 vss vdd vss {0 < count}
e1 en1 vss vdd vss {1 < count}
e2 en2 vss vdd vss {2 < count}
e3 en3 vss vdd vss {3 < count}
e4 en4 vss vdd vss {4 < count}
e5 en5 vss vdd vss {5 < count}
e6 en6 vss vdd vss {6 < count}
e7 en7 vss vdd vss {7 < count}
e8 en8 vss vdd vss {8 < count}
e9 en9 vss vdd vss {9 < count}
e10 en10 vss vdd vss {10 < count}
e11 en11 vss vdd vss {11 < count}
e12 en12 vss vdd vss {12 < count}
e13 en13 vss vdd vss {13 < count}
e14 en14 vss vdd vss {14 < count}
e15 en15 vss vdd vss {15 < count}
e16 en16 vss vdd vss {16 < count}
e17 en17 vss vdd vss {17 < count}
e18 en18 vss vdd vss {18 < count}
e19 en19 vss vdd vss {19 < count}
e20 en20 vss vdd vss {20 < count}
e21 en21 vss vdd vss {21 < count}
e22 en22 vss vdd vss {22 < count}
e23 en23 vss vdd vss {23 < count}
e24 en24 vss vdd vss {24 < count}
e25 en25 vss vdd vss {25 < count}
e26 en26 vss vdd vss {26 < count}
e27 en27 vss vdd vss {27 < count}
e28 en28 vss vdd vss {28 < count}
e29 en29 vss vdd vss {29 < count}
.ends thermometer

* lowest load the port table allows, 50 Ohm of rppd
* It stands for a virtual-ground shaper input behind its input resistance.
.subckt pz_low_load pz vss
xload pz vss vss rppd w=20e-6 l=3.5e-6 b=0 m=1
.ends pz_low_load

* comparator input at so, 200 fF of cap_cmim
.subckt so_load so vss
xload so vss cap_cmim w=11.5e-6 l=11.5e-6 m=1
.ends so_load

* static trim and mode pins, 1 kOhm source each
* mode flips with a 1 ns edge at ton and back at toff; the defaults lie
* beyond any run, so the pin is static.
.subckt shaper_pins tp0 tp1 tp2 mode vdd vss tpcode=3 ct=0 ton=1 toff=2
.param code={max(0, min(7, floor(tpcode + 0.5)))}
e0 level0 vss vdd vss {floor(code / 1) - 2 * floor(code / 2)}
e1 level1 vss vdd vss {floor(code / 2) - 2 * floor(code / 4)}
e2 level2 vss vdd vss {floor(code / 4) - 2 * floor(code / 8)}
vflip flip vss pwl(0 0 {ton} 0 {ton + 1n} 1 {toff} 1 {toff + 1n} 0)
bmode levelmode vss v = v(vdd, vss) * abs({ct > 0.5} - v(flip, vss))
r0 level0 tp0 1k
r1 level1 tp1 1k
r2 level2 tp2 1k
rmode levelmode mode 1k
.ends shaper_pins
