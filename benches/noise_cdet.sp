GERCAP noise testbench, detector capacitance from the run
.param cdet_used={cdet}
.include $ROOT/benches/noise_channel.spice
.end
