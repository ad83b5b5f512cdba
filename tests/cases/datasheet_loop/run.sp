* run at tt, 1.2 V, 27 C
.temp 27
.param vdd=1.2
.param cdet=3.7p
.param npz=40.0
.include cells.spice
.param cdet_used={cdet} npz_used={npz}
.subckt csa_core_open vdd vss in out vgf vbp2 vbp3 vcas vbn6 feedback
.ends
