# Sequencer constraints

current_design sequencer

# Clock
create_clock -name clk -period 100.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Drivers and loads
# Each output drives a level shifter in the same column. Its input inverters are two thick-oxide
# gates of 1 um by 0.45 um (about 5 fF, estimated), so 10 fF covers them and the wire to them.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Inputs
# START and RST_N come from logic on the same clock. Their earliest arrival is taken as the
# ideal clock edge, which leaves the flow to repair hold against this block's own tree.
set inputs [all_inputs -no_clocks]
set_input_delay -clock clk -max 20.0 $inputs
set_input_delay -clock clk -min 0.0 $inputs

# Outputs
# A level shifter's rising edge takes 12 to 20 ns, so 30 ns of each period is kept for it.
set_output_delay -clock clk -max 30.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05
