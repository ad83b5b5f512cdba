# Decoder timing at one corner

read_liberty $::env(STA_LIBERTY)
read_verilog $::env(STA_RESULTS)/6_final.v
link_design pz_decoder
read_sdc $::env(STA_SDC)
read_spef $::env(STA_RESULTS)/6_final.spef

# Report the worst paths
report_checks -path_delay max -digits 4
report_checks -path_delay min -digits 4

# Report the figures
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_parasitic_annotation
