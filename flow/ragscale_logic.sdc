# ragscale logic constraints

# Clock
# Uncertainty covers the jitter and skew of the clock as it reaches the pin.
create_clock -name clk -period 200.0 [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# Input drive
# The testbenches drive code, mode and rst_n through kit buffers of size 2,
# and clk is given the same drive.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# Input delays
# The controller may change code and mode from the rising edge itself (min 0)
# to 120 ns after it, which covers an update on the falling edge, as in the
# testbenches, with 20 ns for its own output and wiring. rst_n is asserted
# asynchronously, and its release is timed as recovery and removal like any input.
set data_inputs [get_ports {code[*] mode rst_n}]
set_input_delay -clock clk -max 120.0 $data_inputs
set_input_delay -clock clk -min 0.0 $data_inputs

# Output loads
# Each output drives one switch driver or the extension gate, about 4 fF of
# gates on 10 fF of estimated wire, so 20 fF is taken.
set_load 0.02 [all_outputs]

# Output delays
# The register outputs have no capture register. They must reach the switch
# drivers within 5 ns of the edge, a small part of the settling budget.
# ext_on follows mode through a buffer alone, and must settle before the next
# rising edge, which loads the first code of the new mode.
set register_outputs [get_ports {unary_on[*] binary_on[*]}]
set_output_delay -clock clk -max 195.0 $register_outputs
set_output_delay -clock clk -min 0.0 $register_outputs
set_output_delay -clock clk -max 0.0 [get_ports ext_on]
set_output_delay -clock clk -min 0.0 [get_ports ext_on]

# Derates of 5 % on cell and net delays
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05
