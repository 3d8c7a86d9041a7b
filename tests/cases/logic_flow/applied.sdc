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
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin {Y} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {reg_wdata[2]}]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin {Y} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {reg_wdata[1]}]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin {Y} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {reg_wdata[0]}]
set_input_transition 20.0000 [get_ports {word_clk}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
###############################################################################
# Design Rules
