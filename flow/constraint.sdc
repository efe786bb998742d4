# Test-mode counter constraints

current_design osc_counter

# Clocks at 20 MHz, above the 15 MHz ring and the 10 MHz tester
set period 50.0
create_clock -name tclk -period $period [get_ports tclk]
create_clock -name clk_out -period $period [get_ports clk_out]
set_clock_uncertainty 0.1 [all_clocks]

# The two clocks meet only through the synchronisers
set_clock_groups -asynchronous -group [get_clocks tclk] -group [get_clocks clk_out]

# Tester pins on tclk, a fifth of the period each way
set inputs [list [get_ports rst_n] [get_ports test_en] [get_ports start] [get_ports {window[*]}]]
set_input_delay [expr {0.2 * $period}] -clock tclk $inputs
set_output_delay [expr {0.2 * $period}] -clock tclk [all_outputs]
set_load 0.05 [all_outputs]

# Derate every path by 5 %
set_timing_derate -late 1.05
set_timing_derate -early 0.95
