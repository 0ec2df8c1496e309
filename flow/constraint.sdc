# CLOCK
create_clock -name clk -period 10.0 [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# The flow sets ::clock_tree_built once the tree is built and this file is read again.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# DERATE
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# INPUTS
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports {rst_n dec}]

# rst_n is released synchronously to clk.
set_input_delay -clock clk -max 2.0 [get_ports rst_n]
set_input_delay -clock clk -min 0.5 [get_ports rst_n]

# dec is the comparator's held decision. It settles within 4 ns of the latch edge at 170 ns and
# is captured at 180 ns, and it moves no sooner than 1 ns after any clock edge.
set_input_delay -clock clk -max 4.0 [get_ports dec]
set_input_delay -clock clk -min 1.0 [get_ports dec]

# OUTPUTS
set phases [get_ports {integ hsel pwr inh cmp dump save clamp latch}]
set decision [get_ports {bit_out bit_valid}]

# A phase changes on both clock edges, so it is held to both: each edge must reach the analog
# block's phase driver within 3 ns of the clock edge that launched it.
set_output_delay -clock clk -max 2.0 $phases
set_output_delay -clock clk -min 0.0 $phases
set_output_delay -clock clk -clock_fall -add_delay -max 2.0 $phases
set_output_delay -clock clk -clock_fall -add_delay -min 0.0 $phases
set_output_delay -clock clk -max 2.0 $decision
set_output_delay -clock clk -min 0.0 $decision

# rst_n reaches the outputs only to force their reset values, which the registers already hold
# when it rises, so its rise changes no output and its fall is asynchronous.
set_false_path -from [get_ports rst_n] -to [all_outputs]

# Each phase is loaded as the largest phase driver input (dump's first inverter, about 20 fF)
# with its wire.
set_load 0.025 $phases
set_load 0.010 $decision
