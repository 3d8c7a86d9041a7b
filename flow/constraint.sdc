# rx_ctrl constraints, times in ps and loads in fF

current_design rx_ctrl

set period 1280
create_clock -name word_clk -period $period [get_ports word_clk]
set_clock_uncertainty -setup 20 [get_clocks word_clk]
set_clock_uncertainty -hold 10 [get_clocks word_clk]
set_input_transition 20 [get_ports word_clk]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# From the tree onwards the registers see their real clock latency. Port budgets
# below stay counted from the word_clk pin.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# lane inputs
# The deserialiser holds data and err about 600 ps either side of the rising
# edge of word_clk, so they settle 680 ps into the cycle and move 600 ps after it.
set lane_inputs [get_ports {data[*] err[*]}]
set_input_delay -clock word_clk -max 680 $lane_inputs
set_input_delay -clock word_clk -min 600 $lane_inputs

# register port
# A host register block on word_clk beside the lane drives the bus 30 % into the
# cycle (at least 100 ps of its own clock-to-output and wire) and samples the
# combinational read data 30 % before the next edge, so addr to rdata has 512 ps.
set register_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_write}]
set_input_delay -clock word_clk -max 384 $register_inputs
set_input_delay -clock word_clk -min 100 $register_inputs

# reset
# rst_n is asynchronous and released through the two-flop synchroniser, so its
# hold and removal are left out and its delay is only kept within one cycle.
set_input_delay -clock word_clk 0 [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
set_max_delay $period -ignore_clock_latency -from [get_ports rst_n]

set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs -no_clocks]

# lane codes and status
# Codes go to the DAC and switch gates of the lane and the status bits and read
# data to the host. 30 % of the cycle is left for wire and the receiving side.
set_output_delay -clock word_clk -max 384 [all_outputs]
set_output_delay -clock word_clk -min 0 [all_outputs]
set_load 4 [all_outputs]
