current_design almeye_dq

# clocks
set core_period 2000
set lane_period 500
set budget_pct 0.4

create_clock -name clk_core -period $core_period [get_ports clk]
create_clock -name rx_clk -period $lane_period [get_ports rx_clk]
set_clock_uncertainty -setup 20 [all_clocks]
set_clock_uncertainty -hold 10 [all_clocks]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads inside the byte
set_driving_cell -lib_cell BUFx4_ASAP7_75t_R [all_inputs]
set_load 2 [all_outputs]

# The training engine drives the controls from its registers and reads the counts, so each side of a crossing
# of the block's edge keeps this share of the core period
set core_inputs [get_ports {prbs15 count_errors count_clear count_enable bit_slip* word_delay* common* scan_here scan_slice* scan_offset*}]
set_input_delay -clock clk_core [expr $core_period * $budget_pct] $core_inputs

# The word phase and the receive reset come straight from engine registers into the receive clock's domain, whose
# crossing keeps a bound of one lane period, so they get only the wire
set_input_delay -clock clk_core 100 [get_ports {word_phase* rx_rst}]
set_output_delay -clock clk_core [expr $core_period * $budget_pct] [all_outputs]
set_input_delay -clock clk_core 0 [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# receive data from rx_demux2
set_input_delay -clock rx_clk [expr $lane_period * 0.2] [get_ports rx_data*]

# The receive clock is mesochronous to the core and crosses through a Gray-coded FIFO, so the crossing keeps a
# one-period bound and no hold check
set_max_delay $lane_period -ignore_clock_latency -from [get_clocks rx_clk] -to [get_clocks clk_core]
set_max_delay $lane_period -ignore_clock_latency -from [get_clocks clk_core] -to [get_clocks rx_clk]
set_false_path -hold -from [get_clocks rx_clk] -to [get_clocks clk_core]
set_false_path -hold -from [get_clocks clk_core] -to [get_clocks rx_clk]
