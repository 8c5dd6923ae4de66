# Wake-up sequencer on the 24 MHz system clock
current_design micwake_seq

# ORFS reads this line for ABC's delay target, so the name clk_period matters
set clk_period 41.667
create_clock -name clk -period $clk_period [get_ports clk]
if { [info exists ::clock_tree_built] && $::clock_tree_built } {
  set_propagated_clock [all_clocks]
}

# The clock arrives through 50 Ohm with 1 ns edges, and the other inputs are as slow
set_input_transition 1.0 [get_ports {clk enable rst_n}]

# enable and rst_n are asynchronous to clk. They reach the flops only through the clear and the
# clock gate, and the reset synchroniser takes up their timing.
set_false_path -from [get_ports {enable rst_n}]

# The outputs drive the first inverters of ctrl_buf, 3 um of gate and a short wire
set_load 0.01 [all_outputs]
set_output_delay [expr {0.2 * $clk_period}] -clock clk [all_outputs]

set_max_fanout 8 [current_design]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
