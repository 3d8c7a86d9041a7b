###############################################################################
# Created by write_sdc
###############################################################################
current_design rx_ctrl
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name word_clk -period 1280.0000 [get_ports {word_clk}]
set_clock_uncertainty -setup 20.0000 word_clk
set_clock_uncertainty -hold 10.0000 word_clk
set_propagated_clock [get_clocks {word_clk}]
set_input_delay 600.0000 -clock [get_clocks {word_clk}] -min -add_delay [get_ports {data[0]}]
set_input_delay 680.0000 -clock [get_clocks {word_clk}] -max -add_delay [get_ports {data[0]}]
set_max_delay -ignore_clock_latency\
    -from [get_ports {rst_n}] 1280.0000
set_false_path -hold\
    -from [get_ports {rst_n}]
set_input_transition 20.0000 [get_ports {word_clk}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
###############################################################################
# Design Rules
###############################################################################
