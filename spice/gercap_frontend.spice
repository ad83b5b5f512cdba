* gercap_frontend

.subckt gercap_frontend vdd vss in out pz so ibias n0 n1 n2 n3 n4 n5 tp0 tp1 tp2 mode
xchannel vdd vss in out pz ibias n0 n1 n2 n3 n4 n5 gercap_channel
xshaper vdd vss pz so ibias tp0 tp1 tp2 mode gercap_shaper
.ends gercap_frontend
