current_design cal_fsm

set period 1000.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# once the tree is built, the flow and the timing sessions read this file again
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

set inputs [all_inputs -no_clocks]
set outputs [all_outputs]

# ports
# every control goes to a kit buffer in the analog top; 20 fF covers its input and the wire to it
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.02 $outputs

# rst_n keeps its input delays, so that its release gets recovery and removal checks
set_input_delay -clock clk -max [expr {0.2 * $period}] $inputs
set_input_delay -clock clk -min 0.0 $inputs
set_output_delay -clock clk -max [expr {0.2 * $period}] $outputs
set_output_delay -clock clk -min 0.0 $outputs

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
