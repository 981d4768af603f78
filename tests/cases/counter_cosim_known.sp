* the pixel counter through d_cosim: five out pulses in the frame, two after it closes
.param vdd=1.8
vout out 0 pwl(0 0 10n 0 10.1n {vdd} 40n {vdd} 40.1n 0
+ 100n 0 100.1n {vdd} 130n {vdd} 130.1n 0 150n 0 150.1n {vdd} 180n {vdd} 180.1n 0
+ 250n 0 250.1n {vdd} 270n {vdd} 270.1n 0 295n 0 295.1n {vdd} 330n {vdd} 330.1n 0
+ 335n 0 335.1n {vdd} 360n {vdd} 360.1n 0)
rout out 0 10k
vclk_frame clk clk_shift pulse(0 {vdd} 1n 50p 50p 9.95n 20n 19)
vclk_shift clk_shift 0 pulse(0 {vdd} 373n 50p 50p 0.95n 2n 12)
vreset reset_n 0 pwl(0 {vdd} 0.2n {vdd} 0.25n 0 0.5n 0 0.55n {vdd})
venable enable 0 pwl(0 {vdd} 291n {vdd} 291.05n 0)
vcount_shift count_shift 0 pwl(0 0 372n 0 372.05n {vdd})
acounter_in [clk reset_n out enable count_shift] [clk_d reset_n_d out_d enable_d count_shift_d] counter_in
acounter [clk_d reset_n_d out_d enable_d count_shift_d] [count_out_d] counter
acounter_out [count_out_d] [count_out] counter_out
.model counter_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p
.model counter d_cosim simulation="ivlng" sim_args=["quaspad_counter_cosim.vvp"] delay=1p
.model counter_out dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=10p t_fall=10p
.tran 50p 397n
.control
run
let readout_signal = v(count_out)
let readout_from = 372n
let readout_step = 2n
source bench/count_readout.ctl
print readout_count readout_errors
.endc
.end
