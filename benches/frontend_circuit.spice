* Front end from its operating point
.include $ROOT/spice/pz_array.spice
.include $ROOT/spice/gercap_analog.spice
.include $ROOT/spice/gercap_shaper.spice
.include $ROOT/benches/fixture.spice

* channel with the enables set from N, shaper on pz, so into the comparator
* The channel and the shaper have their own supply sources, both at vdd, so
* that each current can be read.
vdd vdd 0 {vdd}
vddsh vddsh 0 {vdd}
ibias vdd ibias 10u
xdut vdd 0 in out pz ibias en0 en1 en2 en3 en4 en5 en6 en7 en8 en9
+ en10 en11 en12 en13 en14 en15 en16 en17 en18 en19 en20 en21 en22 en23 en24
+ en25 en26 en27 en28 en29 gercap_analog
xcode en0 en1 en2 en3 en4 en5 en6 en7 en8 en9
+ en10 en11 en12 en13 en14 en15 en16 en17 en18 en19 en20 en21 en22 en23 en24
+ en25 en26 en27 en28 en29 vdd 0 thermometer npz={npz_used}
xshaper vddsh 0 pz so ibias tp0 tp1 tp2 mode gercap_shaper
.param mode_on_used=1 mode_off_used=2
xpins tp0 tp1 tp2 mode vddsh 0 shaper_pins tpcode={tpcode_used} ct={mode_used}
+ ton={mode_on_used} toff={mode_off_used}
xdetector in 0 apd_detector cdet=3.7p idark={idark_used}
xsoload so 0 so_load

* start the operating point from the bias's own solution
* The shaper's levels come from a settled tt solution and are hints only.
* They did not keep the solver off the latched state (pz near vss, s1 at
* vdd) that floating dummies caused; the dummy clamp in pz_switch did.
.nodeset v(xdut.vbp2)=0.22 v(xdut.vbp3)=0.34 v(xdut.vcas)=0.65 v(xdut.vbn6)=0.36
+ v(xdut.vref)=0.33 v(xdut.vgf)=0.2 v(out)=0.33 v(in)=0.29
.nodeset v(pz)=0.17 v(xshaper.s1)={vdd - 0.35} v(xshaper.vhold)={vdd - 0.35}
+ v(xshaper.xint.k)={vdd - 0.35} v(xshaper.xint.x)=0.25 v(xshaper.xbase.sf)=0.21
+ v(xshaper.xbase.gd)=0.21 v(xshaper.xbase.ctl)={vdd - 0.58} v(xshaper.xbase.zc)={vdd - 0.58}
