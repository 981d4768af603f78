# quaspad_counter: the two clocks of the pixel counter
# out comes from the channel's shifter: 10 ns is a quarter of the 40 ns dead
# time, so the count domain is timed well past the fastest avalanche rate.
# clk is the array's readout clock at 50 MHz. The two are never related
# (design review finding 9): the count crosses only while frozen, and the
# clear is asserted and released from clk while out is quiet.
current_design quaspad_counter

create_clock -name out -period 10 [get_ports out]
create_clock -name clk -period 20 [get_ports clk]
set_clock_groups -asynchronous -group [get_clocks out] -group [get_clocks clk]

# the chain's neighbours and the array's controls share clk; a fifth of the
# period each side is left for the wires between pixels
set inputs [list reset_n enable trim_shift trim_in count_shift count_in]
set_input_delay 4 -clock clk [get_ports $inputs]
set_output_delay 4 -clock clk [get_ports {dt0 dt1 dt2 th0 th1 trim_out count_out}]

# 5% on every delay, late paths slower and early paths faster
set_timing_derate -early 0.95
set_timing_derate -late 1.05
