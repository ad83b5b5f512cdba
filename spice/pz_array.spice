* pz_array
* Ten fixed and thirty switched pole-zero units. Each instance is written
* out so that every unit draws its own mismatch.

.subckt pz_array vdd vss out vgf pz en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29

* isolate the bus from a low-impedance pz, 200 Ohm
* Into 50 Ohm the units hang N pF on out almost straight to ground, which
* sets a zero near the CSA loop's crossover, and out overshot 8 to 10% at
* N = 40. The saturated units do not feel the resistor, so the delivered
* charge is kept.
XRiso bus pz vss rppd w=4e-6 l=2.81e-6 b=0 m=1

* fixed units
xunit0 out drain0 vgf mf_unit
xswitch0 vdd vss drain0 bus vdd pz_switch
xunit1 out drain1 vgf mf_unit
xswitch1 vdd vss drain1 bus vdd pz_switch
xunit2 out drain2 vgf mf_unit
xswitch2 vdd vss drain2 bus vdd pz_switch
xunit3 out drain3 vgf mf_unit
xswitch3 vdd vss drain3 bus vdd pz_switch
xunit4 out drain4 vgf mf_unit
xswitch4 vdd vss drain4 bus vdd pz_switch
xunit5 out drain5 vgf mf_unit
xswitch5 vdd vss drain5 bus vdd pz_switch
xunit6 out drain6 vgf mf_unit
xswitch6 vdd vss drain6 bus vdd pz_switch
xunit7 out drain7 vgf mf_unit
xswitch7 vdd vss drain7 bus vdd pz_switch
xunit8 out drain8 vgf mf_unit
xswitch8 vdd vss drain8 bus vdd pz_switch
xunit9 out drain9 vgf mf_unit
xswitch9 vdd vss drain9 bus vdd pz_switch

* switched units
xunit10 out drain10 vgf mf_unit
xswitch10 vdd vss drain10 bus en0 pz_switch
xunit11 out drain11 vgf mf_unit
xswitch11 vdd vss drain11 bus en1 pz_switch
xunit12 out drain12 vgf mf_unit
xswitch12 vdd vss drain12 bus en2 pz_switch
xunit13 out drain13 vgf mf_unit
xswitch13 vdd vss drain13 bus en3 pz_switch
xunit14 out drain14 vgf mf_unit
xswitch14 vdd vss drain14 bus en4 pz_switch
xunit15 out drain15 vgf mf_unit
xswitch15 vdd vss drain15 bus en5 pz_switch
xunit16 out drain16 vgf mf_unit
xswitch16 vdd vss drain16 bus en6 pz_switch
xunit17 out drain17 vgf mf_unit
xswitch17 vdd vss drain17 bus en7 pz_switch
xunit18 out drain18 vgf mf_unit
xswitch18 vdd vss drain18 bus en8 pz_switch
xunit19 out drain19 vgf mf_unit
xswitch19 vdd vss drain19 bus en9 pz_switch
xunit20 out drain20 vgf mf_unit
xswitch20 vdd vss drain20 bus en10 pz_switch
xunit21 out drain21 vgf mf_unit
xswitch21 vdd vss drain21 bus en11 pz_switch
xunit22 out drain22 vgf mf_unit
xswitch22 vdd vss drain22 bus en12 pz_switch
xunit23 out drain23 vgf mf_unit
xswitch23 vdd vss drain23 bus en13 pz_switch
xunit24 out drain24 vgf mf_unit
xswitch24 vdd vss drain24 bus en14 pz_switch
xunit25 out drain25 vgf mf_unit
xswitch25 vdd vss drain25 bus en15 pz_switch
xunit26 out drain26 vgf mf_unit
xswitch26 vdd vss drain26 bus en16 pz_switch
xunit27 out drain27 vgf mf_unit
xswitch27 vdd vss drain27 bus en17 pz_switch
xunit28 out drain28 vgf mf_unit
xswitch28 vdd vss drain28 bus en18 pz_switch
xunit29 out drain29 vgf mf_unit
xswitch29 vdd vss drain29 bus en19 pz_switch
xunit30 out drain30 vgf mf_unit
xswitch30 vdd vss drain30 bus en20 pz_switch
xunit31 out drain31 vgf mf_unit
xswitch31 vdd vss drain31 bus en21 pz_switch
xunit32 out drain32 vgf mf_unit
xswitch32 vdd vss drain32 bus en22 pz_switch
xunit33 out drain33 vgf mf_unit
xswitch33 vdd vss drain33 bus en23 pz_switch
xunit34 out drain34 vgf mf_unit
xswitch34 vdd vss drain34 bus en24 pz_switch
xunit35 out drain35 vgf mf_unit
xswitch35 vdd vss drain35 bus en25 pz_switch
xunit36 out drain36 vgf mf_unit
xswitch36 vdd vss drain36 bus en26 pz_switch
xunit37 out drain37 vgf mf_unit
xswitch37 vdd vss drain37 bus en27 pz_switch
xunit38 out drain38 vgf mf_unit
xswitch38 vdd vss drain38 bus en28 pz_switch
xunit39 out drain39 vgf mf_unit
xswitch39 vdd vss drain39 bus en29 pz_switch

* estimated wire load of the bus
cwire_bus bus vss 1p
.ends pz_array
