* The cells of bench residual
* csa_core, extracted by Magic
.subckt csa_core vdd vss in out vgf vbp2 vbp3 vcas vbn6
.ends
* mf_unit, extracted by Magic
.subckt mf_unit s d g
.ends
