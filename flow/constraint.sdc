current_design culvert_sequencer

# 1 MHz tester clock
set period 1000.0
create_clock -name test_clk -period $period [get_ports test_clk]
set_clock_uncertainty 0.2 [get_clocks test_clk]

# the tester moves test_en and test_rst_n on the falling edge of test_clk, give or take 20 %
set inputs [get_ports {test_en test_rst_n}]
set_input_delay -clock test_clk -max [expr 0.7 * $period] $inputs
set_input_delay -clock test_clk -min [expr 0.3 * $period] $inputs
set_input_transition 1.0 [all_inputs]

# the selects drive the mux gates and their pull-downs
set_output_delay -clock test_clk -max 0.0 [get_ports sel*]
set_output_delay -clock test_clk -min 0.0 [get_ports sel*]
set_load 0.02 [get_ports sel*]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
