# Two flip-flops in series, period and input hold delay from the test
create_clock -name clk -period $::env(PAIR_PERIOD) [get_ports clk]
set_input_delay -clock clk -max 1.0 [get_ports d]
set_input_delay -clock clk -min $::env(PAIR_INPUT_MIN) [get_ports d]
set_output_delay -clock clk 1.0 [get_ports q]
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
