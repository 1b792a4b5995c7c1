# Loop logic constraints

source /opt/signoff/sdc.tcl

# Clocks
# The reference may be high for 45 to 55 % of its period. Timing it at 55 %
# leaves early's half-cycle path, from the falling edge to the next rising
# edge, at its shortest. Every flop of the logic takes the rising edge.
create_clock -name clk_ref -period 16.0 -waveform {0 8.8} [get_ports clk_ref]

# Time the feedback clock at its fastest, not at the reference rate, because
# the counter runs free during band search. That is 1.1 times the schematic
# DCO's top frequency at ff (3395 MHz) divided by 13. The clock is high for
# about 4 of its 13 DCO periods.
create_clock -name fb -period 3.5 -waveform {0 1.0} [get_ports fb]

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# Derates for the judged timing
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# The reset is asynchronous and its release is synchronised, so its input
# delay is nominal and only the path to the synchroniser is bounded.
set_input_delay 0.0 -clock clk_ref [get_ports rst_n]
set_max_delay 16.0 -ignore_clock_latency -from [get_ports rst_n] -to [get_pins {u_reset_sync.*/RESET_B}]
set_false_path -hold -from [get_ports rst_n]

# Synchronous inputs
set bus_inputs [get_ports {en psel penable pwrite paddr[*] pwdata[*]}]
set outside [at_mean_arrival clk_ref]
set_input_delay {*}$outside -max 4.0 $bus_inputs
set_input_delay {*}$outside -min 0.5 $bus_inputs

# The detector's retiming flop launches early on the falling reference edge,
# so it arrives about half a cycle before the rising edge that samples it.
set_input_delay {*}$outside -clock_fall -max 1.5 [get_ports early]
set_input_delay {*}$outside -clock_fall -min 0.2 [get_ports early]

# Outputs
set bus_outputs [get_ports {prdata[*] pready pslverr locked cal_fail range_limit}]
set_output_delay {*}$outside -max 4.0 $bus_outputs
set_output_delay {*}$outside -min 0.0 $bus_outputs

# The DCO and divider take their codes as levels. A 12 ns budget makes every
# code settle within 4 ns of the edge and leaves the rest of the cycle to the DAC.
set code_outputs [get_ports {band[*] fine[*] prop_w[*] prop_up msel s[*]}]
set_output_delay {*}$outside -max 12.0 $code_outputs
set_output_delay {*}$outside -min 0.0 $code_outputs

# The switches across the bias filters' resistors take fast_charge as a
# level, with the same budget as the codes.
set_output_delay {*}$outside -max 12.0 [get_ports fast_charge]
set_output_delay {*}$outside -min 0.0 [get_ports fast_charge]

# The Gray count crosses into the reference domain through two flops. Its
# bits must land within one fastest feedback period of each other, so the
# bus is bounded by that period rather than cut.
set gray_capture [get_pins {u_fb_counter.gray_meta*/D}]
set_max_delay 3.5 -ignore_clock_latency -from [get_clocks fb] -to $gray_capture
set_false_path -hold -from [get_clocks fb] -to $gray_capture

# The synchronised reset enters the feedback domain through its own
# synchroniser, so its release is only bounded to a reference period.
set fb_reset [get_pins {u_fb_counter.u_fb_reset.*/RESET_B}]
set_max_delay 16.0 -ignore_clock_latency -from [get_clocks clk_ref] -to $fb_reset
set_false_path -hold -from [get_clocks clk_ref] -to $fb_reset
