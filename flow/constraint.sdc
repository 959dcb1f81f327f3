# hc_logic at the converter's 10 MHz clock
current_design hc_logic

set clk_period 100.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# synchronous ports
# window_len comes from a register of the surrounding logic on the same clock, and
# every output goes to that logic or to the analog part's up-shifters. Each side of
# the boundary gets 40 % of the period.
set io_budget [expr {0.4 * $clk_period}]
set_input_delay -max $io_budget -clock clk [get_ports {window_len[*]}]
set_input_delay -min 0 -clock clk [get_ports {window_len[*]}]
set_output_delay -max $io_budget -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]

# asynchronous inputs
set_input_delay 0 -clock clk [get_ports {comp isolate rst_n}]

# comp comes from the comparator's down-shifter and isolate from outside, both at
# any time, and each goes to a two-flop synchroniser. The path to the first flop is
# bounded to a tenth of the period instead of being timed against clk, so that a
# change is sampled at the next edge, and it has no hold check.
set_max_delay -ignore_clock_latency 10 -from [get_ports {comp isolate}]
set_false_path -hold -from [get_ports {comp isolate}]

# rst_n asserts at any time and clears every flop. Its release is synchronised for
# the sequencer, and the window counter's flops, which rst_n clears directly, hold
# their reset values while the sequencer keeps rst_int high after a release. So
# recovery is bounded like a synchroniser input and removal is not checked.
set_max_delay -ignore_clock_latency 10 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
