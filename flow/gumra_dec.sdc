current_design gumra_dec

create_clock -name clk_w -period 4.0 [get_ports clk_w]
set_clock_uncertainty -setup 0.1 [get_clocks clk_w]
set_clock_uncertainty -hold 0.05 [get_clocks clk_w]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# 5% on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port budgets count from the registers' mean clock arrival once the tree is built.
# rst_n is released by a register on clk_w, so it is timed like the code word.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk_w]
set inputs [get_ports {rst_n code[*]}]
set_input_delay {*}$outside -max 2.0 $inputs
set_input_delay {*}$outside -min 0.1 $inputs
set_output_delay {*}$outside -max 2.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
