current_design sequencer

# CLOCK
create_clock -name clk -period 50.0 [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]
set_clock_transition 0.5 [get_clocks clk]

# The tree is ideal until it is built. The flow sets ::clock_tree_built after CTS.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
# The comparator's latch changes cmp after strobe, which rises on the falling edge
# of the compare slot, and the decision is taken on the next rising edge.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {cmp rst_n}]
set_input_delay -clock clk -clock_fall -max 10.0 [get_ports cmp]
set_input_delay -clock clk -clock_fall -min 1.0 [get_ports cmp]

# rst_n is asynchronous and enters only the reset synchroniser.
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# OUTPUTS
# The outputs drive the hd buffers in front of the analog blocks.
set_load 0.02 [all_outputs]
set_output_delay -clock clk -max 5.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
