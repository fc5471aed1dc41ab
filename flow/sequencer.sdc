# ----------------------------------------------------------------------
# sequencer.sdc  timing constraints of the sequencer
# ----------------------------------------------------------------------

# ======================================================================
# Clock
# ======================================================================

create_clock -name clk -period 1000.0 -waveform {0.0 500.0} [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ======================================================================
# On-chip variation
# ======================================================================

set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -net_delay  1.05

# ======================================================================
# Ports
# ======================================================================

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Level shifters
set_output_delay -clock clk -max 200.0 [get_ports {run ready}]
set_output_delay -clock clk -min   0.0 [get_ports {run ready}]

# Asynchronous inputs
# en, bias_ok and rst_n are asynchronous to clk. They feed synchronisers,
# clears, the clock gate and the bias_en buffer, and are held to a bound of
# 5% of the period with no hold check.
set_max_delay 50.0 -ignore_clock_latency -from [get_ports {en bias_ok rst_n}]
set_false_path -hold -from [get_ports {en bias_ok rst_n}]
