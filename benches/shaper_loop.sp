GERCAP shaper loop testbench
.param npz_used={npz} idark_used={idark} loop_used={loop} mode_used={mode}
.include $ROOT/spice/pz_array.spice
.include $ROOT/spice/gercap_analog.spice
.include $ROOT/build/xschem/sh_int_open.spice
.include $ROOT/build/xschem/sh_shape_open.spice
.include $ROOT/benches/fixture.spice

* channel with the enables set from N, shaper built from its blocks
vdd vdd 0 {vdd}
vddsh vddsh 0 {vdd}
ibias vdd ibias 10u
xdut vdd 0 in out pz ibias en0 en1 en2 en3 en4 en5 en6 en7 en8 en9
+ en10 en11 en12 en13 en14 en15 en16 en17 en18 en19 en20 en21 en22 en23 en24
+ en25 en26 en27 en28 en29 gercap_analog
xcode en0 en1 en2 en3 en4 en5 en6 en7 en8 en9
+ en10 en11 en12 en13 en14 en15 en16 en17 en18 en19 en20 en21 en22 en23 en24
+ en25 en26 en27 en28 en29 vdd 0 thermometer npz={npz_used}
xdetector in 0 apd_detector cdet=3.7p idark={idark_used}
xbias vddsh 0 ibias iint ibase ishape sh_bias
xpins tp0 tp1 tp2 mode vddsh 0 shaper_pins tpcode=3 ct={mode_used}

* open one loop at a time: 1 sh_int at its integrating capacitors, 2 the
* baseline loop at its input, 3 the amplifier of sh_shape at its follower
* The driver side is a and the load side b.
.if (loop_used < 1.5)
xint vddsh 0 pz a iint mode vhold b sh_int_open
xbase vddsh 0 pz a ibase mode vhold sh_baseline
xshape vddsh 0 a so ishape tp0 tp1 tp2 sh_shape
cwire_s1 a 0 0.2p
cwire_so so 0 0.1p
xsoload so 0 so_load
.elseif (loop_used < 2.5)
xint vddsh 0 pz a iint mode vhold sh_int
xbase vddsh 0 pz b ibase mode vhold sh_baseline
xshape vddsh 0 a so ishape tp0 tp1 tp2 sh_shape
cwire_s1 a 0 0.2p
cwire_so so 0 0.1p
xsoload so 0 so_load
.else
xint vddsh 0 pz s1 iint mode vhold sh_int
xbase vddsh 0 pz s1 ibase mode vhold sh_baseline
xshape vddsh 0 s1 so ishape tp0 tp1 tp2 b a sh_shape_open
cwire_s1 s1 0 0.2p
cwire_so so 0 0.1p
xsoload so 0 so_load
.endif

* start the operating point from the bias's own solution
.nodeset v(xdut.vbp2)=0.22 v(xdut.vbp3)=0.34 v(xdut.vcas)=0.65 v(xdut.vbn6)=0.36
+ v(xdut.vref)=0.33 v(xdut.vgf)=0.2 v(out)=0.33 v(in)=0.29
.nodeset v(pz)=0.17 v(vhold)={vdd - 0.35} v(xint.x)=0.25 v(xbase.sf)=0.21

* double injection at the break
.param inject_v=1 inject_i=0
vinject b a dc 0 ac {inject_v}
iinject 0 a dc 0 ac {inject_i}

* sweep around each loop's crossover: about 12 kHz for the baseline loop,
* 2 to 70 MHz for the amplifier of sh_shape; sh_int's loop gain rises
* through 1 at low frequency, so its sweep starts low too
.param sweep_start={loop_used > 2.5 ? 10k : 10}
.param sweep_stop={loop_used > 1.5 && loop_used < 2.5 ? 10meg : 1g}
.csparam sweep_start={sweep_start}
.csparam sweep_stop={sweep_stop}

.control
set num_threads=1
op
* reject an operating point far from idle
let idle_ma = -(i(vdd) + i(vddsh)) * 1000
print idle_ma
if idle_ma < 0.8 or idle_ma > 3
  echo "error: supply current at the operating point is far from idle"
  quit 3
end
* both ac runs start Newton from this operating point (scripts/op_reuse.py)
wrnodev op.ic
shell python3 $ROOT/scripts/op_reuse.py run.sp op.ic op_again.sp
source op_again.sp
ac dec 40 $&sweep_start $&sweep_stop
wrdata tian_v.dat v(a) v(b)
* swap the injections in place, without a reset
alter @vinject[acmag]=0
alter @iinject[acmag]=1
ac dec 40 $&sweep_start $&sweep_stop
wrdata tian_i.dat i(vinject)
.endc
.end
