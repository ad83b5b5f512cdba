GERCAP noise testbench
.param cdet_used=3.7p
.include $ROOT/benches/noise_channel.spice
.end
