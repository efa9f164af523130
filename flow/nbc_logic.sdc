# nbc_logic: clocks, derates, port budgets and the clock-domain crossings
source /opt/signoff/sdc.tcl

# clocks
# The feedback clock runs above 100 MHz during the band search, up to the divider's top input
# frequency over 28, so it is timed at 6 ns.
create_clock -name clk -period 10.0 [get_ports clk]
create_clock -name fb_clk -period 6.0 [get_ports fb_clk]
set_clock_uncertainty 0.05 [all_clocks]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# port budgets from the registers' mean clock arrival
set outside [at_mean_arrival clk]
set host_inputs [get_ports {rst_n reg_wr reg_addr[*] reg_wdata[*]}]
set_input_delay {*}$outside -max 2.0 $host_inputs
set_input_delay {*}$outside -min 0.0 $host_inputs

# The capture flops hold the TDC word from just after the rising edge, and it is settled 2 ns
# before the falling edge, where the input register takes it.
set tdc_word [get_ports {tdc_therm[*] tdc_sign}]
set_input_delay {*}$outside -max 3.0 $tdc_word
set_input_delay {*}$outside -min 0.3 $tdc_word

# tdc_toggle comes from a retiming flop on the falling edge
set_input_delay {*}$outside -clock_fall -max 1.0 [get_ports tdc_toggle]
set_input_delay {*}$outside -clock_fall -min 0.1 [get_ports tdc_toggle]

set_output_delay {*}$outside -max 2.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# crossings
# Every path between the clocks ends on a two-flop synchroniser, a Gray-coded bus sample, the
# feedback domain's reset synchroniser or the lol pins. Each keeps a bound of one feedback
# period on the data path alone, which holds the skew of a Gray bus under a period. Hold is not
# checked across, because the two clocks have no fixed phase.
set into_reference [get_cells {u_counter.sample[*]* u_watchdog.lol_sample[0]*}]
set into_feedback [get_cells {u_watchdog.gray_first[*]* u_watchdog.ack_sample[0]* u_fb_reset.stages[*]*}]
set lol_pins [get_ports {lol lock reg_rdata[0]}]
set_max_delay 6.0 -ignore_clock_latency -from [get_clocks fb_clk] -to $into_reference
set_max_delay 6.0 -ignore_clock_latency -from [get_clocks clk] -to $into_feedback
set_max_delay 6.0 -ignore_clock_latency -from [get_clocks fb_clk] -to $lol_pins
set_false_path -hold -from [get_clocks fb_clk] -to $into_reference
set_false_path -hold -from [get_clocks clk] -to $into_feedback
set_false_path -hold -from [get_clocks fb_clk] -to $lol_pins
