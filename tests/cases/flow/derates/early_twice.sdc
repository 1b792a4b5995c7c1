###############################################################################
# Created by write_sdc
###############################################################################
current_design gc_logic
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk_ref -period 16.0000 -waveform {0.0000 8.8000} [get_ports {clk_ref}]
set_clock_uncertainty -setup 0.2000 clk_ref
set_clock_uncertainty -hold 0.0500 clk_ref
create_clock -name fb -period 3.5000 -waveform {0.0000 1.0000} [get_ports {fb}]
set_clock_uncertainty -setup 0.2000 fb
set_clock_uncertainty -hold 0.0500 fb
set_propagated_clock [get_clocks {clk_ref}]
set_propagated_clock [get_clocks {fb}]
###############################################################################
# Environment
###############################################################################
set_load -pin_load 0.0100 [get_ports {locked}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
set_timing_derate -early 1.0000
