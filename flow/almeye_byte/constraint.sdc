current_design almeye_byte

# clocks
set core_period 2000
set lane_period 500
set io_pct 0.2

create_clock -name clk_core -period $core_period [get_ports clk_core]
create_clock -name tx_clk -period $lane_period [get_ports tx_clk]
set rx_clocks {}
for {set dq 0} {$dq < 8} {incr dq} {
    create_clock -name rx_clk$dq -period $lane_period [get_ports "rx_clk\[$dq\]"]
    lappend rx_clocks rx_clk$dq
}
set_clock_uncertainty -setup 20 [all_clocks]
set_clock_uncertainty -hold 10 [all_clocks]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell BUFx4_ASAP7_75t_R [all_inputs]
set_load 2 [all_outputs]

# core ports
set core_inputs [get_ports {psel penable pwrite paddr* pwdata* pattern_ack wr_word*}]
set_input_delay -clock clk_core [expr $core_period * $io_pct] $core_inputs
set core_outputs {}
foreach port [all_outputs] {
    if {![regexp {^tx_(data|rst)} [get_full_name $port]]} {
        lappend core_outputs $port
    }
}
set_output_delay -clock clk_core [expr $core_period * $io_pct] $core_outputs

# The reset goes through its own synchroniser, so it is bounded and not held
set_input_delay -clock clk_core 0 [get_ports rst_n]
set_max_delay $core_period -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# lane ports
for {set bit 0} {$bit < 64} {incr bit} {
    set_input_delay -clock rx_clk[expr $bit / 8] [expr $lane_period * $io_pct] [get_ports "rx_data\[$bit\]"]
}
set_output_delay -clock tx_clk [expr $lane_period * $io_pct] [get_ports {tx_data* tx_rst*}]

# Each receive clock is mesochronous to the core and crosses through a Gray-coded FIFO, so the crossing keeps a
# one-period bound and no hold check. tx_clk shares the core's divider and is timed as a synchronous clock.
# The receive reset enters each DQ's own reset synchroniser, so like rst_n it is bounded to one core period.
foreach rx $rx_clocks {
    set_max_delay $core_period -ignore_clock_latency -from [get_clocks clk_core] -through [get_pins {dq*/rx_rst}] \
        -to [get_clocks $rx]
    set_max_delay $lane_period -ignore_clock_latency -from [get_clocks $rx] -to [get_clocks clk_core]
    set_max_delay $lane_period -ignore_clock_latency -from [get_clocks clk_core] -to [get_clocks $rx]
    set_false_path -hold -from [get_clocks $rx] -to [get_clocks clk_core]
    set_false_path -hold -from [get_clocks clk_core] -to [get_clocks $rx]
}
