GERCAP operating-point testbench
.include $ROOT/spice/pz_array.spice
.include $ROOT/spice/gercap_analog.spice
.include $ROOT/benches/fixture.spice

* idle channel at N = 25, 35 nA of dark current
vdd vdd 0 {vdd}
ibias vdd ibias 10u
xdut vdd 0 in out pz ibias en0 en1 en2 en3 en4 en5 en6 en7 en8 en9
+ en10 en11 en12 en13 en14 en15 en16 en17 en18 en19 en20 en21 en22 en23 en24
+ en25 en26 en27 en28 en29 gercap_analog
xcode en0 en1 en2 en3 en4 en5 en6 en7 en8 en9
+ en10 en11 en12 en13 en14 en15 en16 en17 en18 en19 en20 en21 en22 en23 en24
+ en25 en26 en27 en28 en29 vdd 0 thermometer npz=25
xdetector in 0 apd_detector cdet=3.7p idark=35n
xload pz 0 pz_load

* start the operating point from the bias's own solution
* The nodesets stand on two lines because a continued .nodeset line lost
* xdut.vref with a warning.
.nodeset v(xdut.vbp2)=0.22 v(xdut.vbp3)=0.34 v(xdut.vcas)=0.65 v(xdut.vbn6)=0.36
.nodeset v(xdut.vref)=0.33 v(xdut.vgf)=0.2 v(out)=0.33 v(in)=0.29

.csparam idark_used=35n
.control
set num_threads=1
let idark_na = idark_used * 1e9
print idark_na
op
* reject an operating point far from idle
let idle_ma = -i(vdd) * 1000
print idle_ma
if idle_ma < 0.8 or idle_ma > 2.5
  echo "error: supply current at the operating point is far from idle"
  quit 3
end

* print the stack's nodes
let in_v = v(in)
let out_v = v(out)
let x_v = v(xdut.xcore.x)
let d1_v = v(xdut.xcore.d1)
let vgf_v = v(xdut.vgf)
print in_v out_v x_v d1_v vgf_v

* print each device as the model reports it
* PSP reports a PMOS by its source-referred magnitudes, so every figure
* below is positive for a device that conducts in its normal direction.

* M1 input
let m1_id = @n.xdut.xcore.xm1.nsg13_lv_nmos[ids]
let m1_vgs = @n.xdut.xcore.xm1.nsg13_lv_nmos[vgs]
let m1_vds = @n.xdut.xcore.xm1.nsg13_lv_nmos[vds]
let m1_vdsat = @n.xdut.xcore.xm1.nsg13_lv_nmos[vdss]
let m1_vth = @n.xdut.xcore.xm1.nsg13_lv_nmos[vth]
print m1_id m1_vgs m1_vds m1_vdsat m1_vth

* M2 current source into d1
let m2_id = @n.xdut.xcore.xm2.nsg13_lv_pmos[ids]
let m2_vgs = @n.xdut.xcore.xm2.nsg13_lv_pmos[vgs]
let m2_vds = @n.xdut.xcore.xm2.nsg13_lv_pmos[vds]
let m2_vdsat = @n.xdut.xcore.xm2.nsg13_lv_pmos[vdss]
let m2_vth = @n.xdut.xcore.xm2.nsg13_lv_pmos[vth]
print m2_id m2_vgs m2_vds m2_vdsat m2_vth

* M3 load
let m3_id = @n.xdut.xcore.xm3.nsg13_lv_pmos[ids]
let m3_vgs = @n.xdut.xcore.xm3.nsg13_lv_pmos[vgs]
let m3_vds = @n.xdut.xcore.xm3.nsg13_lv_pmos[vds]
let m3_vdsat = @n.xdut.xcore.xm3.nsg13_lv_pmos[vdss]
let m3_vth = @n.xdut.xcore.xm3.nsg13_lv_pmos[vth]
print m3_id m3_vgs m3_vds m3_vdsat m3_vth

* M4 cascode
let m4_id = @n.xdut.xcore.xm4.nsg13_lv_nmos[ids]
let m4_vgs = @n.xdut.xcore.xm4.nsg13_lv_nmos[vgs]
let m4_vds = @n.xdut.xcore.xm4.nsg13_lv_nmos[vds]
let m4_vdsat = @n.xdut.xcore.xm4.nsg13_lv_nmos[vdss]
let m4_vth = @n.xdut.xcore.xm4.nsg13_lv_nmos[vth]
print m4_id m4_vgs m4_vds m4_vdsat m4_vth

* M5 follower
let m5_id = @n.xdut.xcore.xm5.nsg13_lv_nmos[ids]
let m5_vgs = @n.xdut.xcore.xm5.nsg13_lv_nmos[vgs]
let m5_vds = @n.xdut.xcore.xm5.nsg13_lv_nmos[vds]
let m5_vdsat = @n.xdut.xcore.xm5.nsg13_lv_nmos[vdss]
let m5_vth = @n.xdut.xcore.xm5.nsg13_lv_nmos[vth]
print m5_id m5_vgs m5_vds m5_vdsat m5_vth

* M6 follower sink
let m6_id = @n.xdut.xcore.xm6.nsg13_lv_nmos[ids]
let m6_vgs = @n.xdut.xcore.xm6.nsg13_lv_nmos[vgs]
let m6_vds = @n.xdut.xcore.xm6.nsg13_lv_nmos[vds]
let m6_vdsat = @n.xdut.xcore.xm6.nsg13_lv_nmos[vdss]
let m6_vth = @n.xdut.xcore.xm6.nsg13_lv_nmos[vth]
print m6_id m6_vgs m6_vds m6_vdsat m6_vth

* Mf feedback
let mf_id = @n.xdut.xcore.xmf.nsg13_lv_pmos[ids]
let mf_vgs = @n.xdut.xcore.xmf.nsg13_lv_pmos[vgs]
let mf_vds = @n.xdut.xcore.xmf.nsg13_lv_pmos[vds]
let mf_vdsat = @n.xdut.xcore.xmf.nsg13_lv_pmos[vdss]
let mf_vth = @n.xdut.xcore.xmf.nsg13_lv_pmos[vth]
print mf_id mf_vgs mf_vds mf_vdsat mf_vth

* MB servo pair, vgf side
let mb_id = @n.xdut.xservo.xmb.nsg13_lv_pmos[ids]
let mb_vgs = @n.xdut.xservo.xmb.nsg13_lv_pmos[vgs]
let mb_vds = @n.xdut.xservo.xmb.nsg13_lv_pmos[vds]
let mb_vdsat = @n.xdut.xservo.xmb.nsg13_lv_pmos[vdss]
let mb_vth = @n.xdut.xservo.xmb.nsg13_lv_pmos[vth]
print mb_id mb_vgs mb_vds mb_vdsat mb_vth

* MNB servo mirror output
let mnb_id = @n.xdut.xservo.xmnb.nsg13_lv_nmos[ids]
let mnb_vgs = @n.xdut.xservo.xmnb.nsg13_lv_nmos[vgs]
let mnb_vds = @n.xdut.xservo.xmnb.nsg13_lv_nmos[vds]
let mnb_vdsat = @n.xdut.xservo.xmnb.nsg13_lv_nmos[vdss]
let mnb_vth = @n.xdut.xservo.xmnb.nsg13_lv_nmos[vth]
print mnb_id mnb_vgs mnb_vds mnb_vdsat mnb_vth
.endc
.end
