GERCAP model block run: mf_unit at the core's operating point
* Mf between out and in, and one pole-zero unit between out and pz, both
* on the servo's vgf. The sweeps give the current law and the unit's
* capacitance.
vout out 0 {out_v} ac 1
vin in 0 {in_v}
vpz pz 0 {pz_v}
vgf vgf 0 {vgf_v} ac {couple}
xfeedback out in vgf mf_unit
xunit out pz vgf mf_unit

.control
set num_threads=1
dc vgf {gate_low} {gate_high} 2m
wrdata gate_sweep.dat i(vin) i(vpz)
dc vin {drain_low} {out_v} 2m
wrdata drain_sweep.dat i(vin)
ac lin 3 1meg 10meg
wrdata unit_ac.dat i(vpz)
.endc
.end
