current_design cal_sar

# CLOCK
set clk_period 2.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.1 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT LOADS
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# PORT BUDGETS
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# The comparator's latch settles 0.48 to 0.88 ns after a rising edge.
set_input_delay {*}$outside -max 0.9 [get_ports comp]
set_input_delay {*}$outside -min 0.4 [get_ports comp]
set_input_delay {*}$outside -max 0.4 [get_ports rst_n]
set_input_delay {*}$outside -min 0.0 [get_ports rst_n]
set_output_delay {*}$outside -max 0.4 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# en is asynchronous and meets the two-flop synchroniser. Its path keeps a one-period bound
# and loses only the hold check.
set_input_delay {*}$outside 0.0 [get_ports en]
set_max_delay -ignore_clock_latency $clk_period -from [get_ports en]
set_false_path -hold -from [get_ports en]
