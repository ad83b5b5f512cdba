# Pole-zero decoder constraints

current_design pz_decoder

# Virtual clock
# n is static in use and the design has no clock. The 10 ns period is a
# conservative bound that makes every path from n to en timed, with 20% of
# it at the input and 20% at the output.
set clk_period 10.0
set io_share 0.2
create_clock -name virtual -period $clk_period

# Port delays
set_input_delay [expr {$clk_period * $io_share}] -clock virtual [all_inputs]
set_output_delay [expr {$clk_period * $io_share}] -clock virtual [all_outputs]

# Drive and load
# Each en drives the buffer of one pz_switch (about 3 fF of gate) through a
# wire that reaches across the pole-zero array, so 50 fF is taken.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.05 [all_outputs]

# Derate by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05
