###############################################################################
# Created by write_sdc
###############################################################################
current_design sequencer
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk -period 1000.0000 [get_ports {clk}]
set_clock_uncertainty -setup 0.2000 clk
set_clock_uncertainty -hold 0.0500 clk
set_propagated_clock [get_clocks {clk}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {ready}]
set_output_delay 200.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {ready}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {run}]
set_output_delay 200.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {run}]
set_max_delay -ignore_clock_latency\
    -from [list [get_ports {bias_ok}]\
           [get_ports {en}]\
           [get_ports {rst_n}]] 50.0000
set_false_path -hold\
    -from [list [get_ports {bias_ok}]\
           [get_ports {en}]\
           [get_ports {rst_n}]]
###############################################################################
# Environment
###############################################################################
set_load -pin_load 0.0100 [get_ports {bias_en}]
set_load -pin_load 0.0100 [get_ports {clk_gated}]
set_load -pin_load 0.0100 [get_ports {ready}]
set_load -pin_load 0.0100 [get_ports {run}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {bias_ok}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {clk}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {en}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {rst_n}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
###############################################################################
# Design Rules
###############################################################################
