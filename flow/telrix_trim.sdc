# clocks
create_clock -name clk_ref -period 1000 [get_ports clk_ref]
create_clock -name osc -period 40 [get_ports osc]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# clk_ref and osc meet only at the two-flop window synchroniser, at the count, read a
# reference period after it settles, and at the counter clear, released while the window is low
set_clock_groups -asynchronous -group clk_ref -group osc

# ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]
set_input_delay -clock clk_ref -max 200 [get_ports {rst_n en}]
set_input_delay -clock clk_ref -min 0 [get_ports {rst_n en}]
set_output_delay -clock clk_ref -max 200 [all_outputs]
set_output_delay -clock clk_ref -min 0 [all_outputs]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# clocks propagate once the tree exists
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}
