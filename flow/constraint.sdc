# betal_cal: 50 MHz reference and the divided tank

source /opt/signoff/sdc.tcl

set clk_period 20.0
# 1.5 GHz tank over 4, the highest rate the DAC range reaches at any corner
set div_clk_period [expr {4.0 / 1.5}]

# Clocks
create_clock -name clk -period $clk_period [get_ports clk]
create_clock -name div_clk -period $div_clk_period [get_ports div_clk]
set_clock_uncertainty -setup 0.1 [all_clocks]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Ports
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 4.0 [get_ports {q_code[*]}]
set_input_delay {*}$outside -min 0.0 [get_ports {q_code[*]}]
set_output_delay {*}$outside -max 4.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# rst_n only clears the two-flop reset synchroniser, whose second stage absorbs a release that
# lands on a clock edge, so it is bounded by one clk period and has no hold check.
set_max_delay -ignore_clock_latency $clk_period -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# Crossings
# The window goes through a two-flop synchroniser on each edge of div_clk. One div_clk period
# keeps both first stages within a cycle of the launching edge, so the two counters open and
# close on the same div_clk cycle or the next.
set_max_delay -ignore_clock_latency $div_clk_period -from [get_cells {window$*}] \
    -to [get_clocks div_clk]
set_false_path -hold -from [get_cells {window$*}] -to [get_clocks div_clk]

# count_clear releases one clk cycle before the window opens, and every register it clears
# already holds its clear value, so the release need only land within that cycle.
set_max_delay -ignore_clock_latency $clk_period -from [get_cells {count_clear$*}] \
    -to [get_clocks div_clk]
set_false_path -hold -from [get_cells {count_clear$*}] -to [get_clocks div_clk]

# The counts are read three clk cycles after the window closes, when the counters have stopped
# three div_clk cycles after it, so the sum need only settle within one clk period.
set_max_delay -ignore_clock_latency $clk_period -from [get_clocks div_clk] -to [get_clocks clk]
set_false_path -hold -from [get_clocks div_clk] -to [get_clocks clk]
