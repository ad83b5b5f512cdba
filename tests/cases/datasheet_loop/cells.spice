* The cells of bench loop
* mf_unit, extracted by Magic
.subckt mf_unit s d g
.ends
* csa_bias
.subckt csa_bias vdd vss ibias vbp2 vbp3 vcas vbn6 vref vbp
.ends
