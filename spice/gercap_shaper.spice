* gercap_shaper

.subckt gercap_shaper vdd vss pz so ibias tp0 tp1 tp2 mode
xbias vdd vss ibias iint ibase ishape sh_bias
xint vdd vss pz s1 iint mode vhold sh_int
xbase vdd vss pz s1 ibase mode vhold sh_baseline
xshape vdd vss s1 so ishape tp0 tp1 tp2 sh_shape

* estimated wire loads of s1 and so
cwire_s1 s1 vss 0.2p
cwire_so so vss 0.1p
.ends gercap_shaper
