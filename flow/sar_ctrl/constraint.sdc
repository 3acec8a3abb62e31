current_design sar_ctrl

set clk_period 1666.67
create_clock -name clk -period $clk_period [get_ports clk]

# post_cts.tcl sets clock_tree_built before it reads this file again
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# 5 % on every cell and net, early and late, at the slow and the fast corner alike
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# the DAC settles in the half cycle after each rising edge and the comparator decides in the one
# after each falling edge, and the logic gets the last 50 ns of each half cycle, so every port is
# held to 50 ns from the edge that launches or captures it
set logic_ns 50
set analog_ns [expr {$clk_period / 2 - $logic_ns}]

# comp comes from the comparator's output latch, which moves only while clk is low
set_input_delay -clock clk -clock_fall -max $analog_ns [get_ports comp]
set_input_delay -clock clk -clock_fall -min 0 [get_ports comp]

# rst_n asserts asynchronously and is released through the two-flop synchronizer, so its recovery is
# bounded by one cycle and its removal is not checked
set_input_delay -clock clk 0 [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# outputs are held to both edges because top_en also moves on the falling edge, through top_late
set_output_delay -clock clk -max $analog_ns [all_outputs]
set_output_delay -clock clk -clock_fall -max $analog_ns -add_delay [all_outputs]
set_output_delay -clock clk -min 0 -add_delay [all_outputs]
set_output_delay -clock clk -clock_fall -min 0 -add_delay [all_outputs]
