# steer_cal constraints

source /opt/signoff/sdc.tcl

set period 500.0
create_clock -name cal_clk -period $period [get_ports cal_clk]
set_clock_uncertainty -setup 0.2 [get_clocks cal_clk]
set_clock_uncertainty -hold 0.05 [get_clocks cal_clk]

# drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 [all_inputs]
set_load 0.02 [all_outputs]

# derate early and late paths by 5%
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

set outside [at_mean_arrival cal_clk]

# The SR latch answers within 150 ns of the strobe, which rises on the falling edge at 250 ns, and
# holds its answer until the next strobe.
set_input_delay {*}$outside -max 400.0 [get_ports decision]
set_input_delay {*}$outside -min 250.0 [get_ports decision]

# analog controls, settled 100 ns after the clock edge
set_output_delay {*}$outside -max 100.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# RST_N is asynchronous and reaches only the reset synchroniser, so its release keeps a bound of
# one tenth of the period and no hold check.
set_max_delay 50.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
