# CLOCK
set clk_period 50.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVE AND LOAD
# Each output drives a route and one gate (in the phase generator, at a sub-ADC or outside the IP),
# taken as 20 fF together.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# INPUTS
# The phase generator switches hold_a and hold_b about 1.4 ns after the rising clk edge. The window
# of 1.0 ns to 2.0 ns leaves room for its corners, and the falling-edge flops that sample them are
# half a period away.
set_input_delay -clock clk -max 2.0 [get_ports {hold_a hold_b}]
set_input_delay -clock clk -min 1.0 [get_ports {hold_a hold_b}]

# rst_n is asynchronous and is not timed. The two synchroniser flops resolve its release. At the
# first edge after release the other flops load their reset value again (count and ready wait for
# divider_rst_n), except hold_a_now and hold_b_now, which may go metastable but feed only the
# strobes that ready holds low for READY_PERIODS periods.
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# OUTPUTS
# divider_rst_n, ready and the strobes rise on falling clk edges. Each must settle within 5 ns of
# that edge, which leaves the divider's enable latch and the sub-ADCs 20 ns before the rising edge
# and keeps every strobe at least 20 ns wide.
set_output_delay -clock clk -max 20.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
