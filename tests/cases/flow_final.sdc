current_design sar_ctrl
create_clock -name clk -period 1666.6700 [get_ports {clk}]
set_propagated_clock [get_clocks {clk}]
set_input_delay 783.3350 -clock [get_clocks {clk}] -clock_fall -max -add_delay [get_ports {comp}]
set_load -pin_load 0.0100 [get_ports {done}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
