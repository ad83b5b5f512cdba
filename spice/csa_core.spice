* csa_core
* Amplifier, follower and the feedback unit. The C elements are estimated
* wire loads, to be replaced by extraction once the core is drawn.

.subckt csa_core vdd vss in out vgf vbp2 vbp3 vcas vbn6
xamp vdd vss in x vbp2 vbp3 vcas csa_amp
xfollower vdd vss x out vbn6 csa_follower
xfeedback out in vgf mf_unit

* estimated wire loads
cwire_in in vss 0.2p
cwire_x x vss 0.1p
cwire_out out vss 0.3p
.ends csa_core
