# ==============================================================================
# wake_seq.sdc  Timing constraints of the wake-up sequencer
# ==============================================================================

current_design wake_seq

set clock_period 15.625
set io_fraction  0.2

# ---------------------------------------------------------------- clock
create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ---------------------------------------------------------------- derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------- drivers and loads
# clk comes from the kit and2 that gates the raw clock at the macro pin
set_driving_cell -lib_cell sg13g2_and2_1 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_4  -pin X [get_ports pd]
set_load 0.03 [get_ports rst]
set_load 0.02 [get_ports valid]
set_max_fanout 8 [current_design]

# ---------------------------------------------------------------- ports
# pd is asynchronous and only reaches the reset synchroniser, which retimes
# its release. The bound keeps the assertion path short, and hold is void.
set_input_delay 0 -clock clk [get_ports pd]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports pd]
set_false_path -hold -from [get_ports pd]

set_output_delay [expr {$clock_period * $io_fraction}] -clock clk [all_outputs]
