# Test controller, 100 MHz tester clock

current_design test_ctrl

create_clock -name clk -period 10 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Tester drive and switch loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Tester inputs
# The tester launches sen and sdi on the falling edge. rst_n asserts
# asynchronously, but the tester releases it on a falling edge as well, so its
# release is timed for recovery and removal like any other input.
set tester_inputs [get_ports {rst_n sen sdi}]
set_input_delay -clock clk -clock_fall -max 2.0 $tester_inputs
set_input_delay -clock clk -clock_fall -min 0.5 $tester_inputs

# Switch outputs
# The outputs only set analog switches and have no timing of their own. We
# keep 30% of the period for the wiring and switch drivers beyond the port, so
# that every output is a clean register output early in the cycle.
set_output_delay -clock clk -max 3.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
