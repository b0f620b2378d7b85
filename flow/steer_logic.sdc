# steer_logic constraints

source /opt/signoff/sdc.tcl

# clocks
set cal_period 500.0
create_clock -name cal_clk -period $cal_period [get_ports cal_clk]
set_clock_uncertainty -setup 0.2 [get_clocks cal_clk]
set_clock_uncertainty -hold 0.05 [get_clocks cal_clk]

set period 100.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# The two controllers share nothing but RST_N, so no path may cross between their clocks.
set_clock_groups -asynchronous -group [get_clocks cal_clk] -group [get_clocks clk]

# drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 [all_inputs]
set_load 0.02 [all_outputs]

# derate early and late paths by 5%
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# steer_cal ports
set outside [at_mean_arrival cal_clk]

# The SR latch answers within 150 ns of the strobe, which rises on the falling edge at 250 ns, and
# holds its answer until the next strobe.
set_input_delay {*}$outside -max 400.0 [get_ports decision]
set_input_delay {*}$outside -min 250.0 [get_ports decision]

# analog controls, settled 100 ns after the clock edge
set cal_outputs [get_ports {trim[*] sel[*] cal_mode swap bypass_n strobe cal_done}]
set_output_delay {*}$outside -max 100.0 $cal_outputs
set_output_delay {*}$outside -min 0.0 $cal_outputs

# sine_seq ports
set host [at_mean_arrival clk]

# The host's registers launch SEQ_EN, FREQ, AMP and D on CLK and reach the pins through at most 30 ns of
# its logic and wiring. Their clock-to-Q of at least 1 ns at the fast corner is the hold budget.
set host_inputs [get_ports {seq_en freq[*] amp[*] d[*]}]
set_input_delay {*}$host -max 30.0 $host_inputs
set_input_delay {*}$host -min 1.0 $host_inputs

# data_path samples DAC_CODE on the next edge of CLK after a long route, so the code must be valid
# 30 ns after the edge. Its flops see CLK at the mean arrival and need no hold time beyond it.
set_output_delay {*}$host -max 70.0 [get_ports {dac_code[*]}]
set_output_delay {*}$host -min 0.0 [get_ports {dac_code[*]}]

# SEQ_BUSY goes back to the host's status logic, which takes up to 50 ns before its own flops.
set_output_delay {*}$host -max 50.0 [get_ports seq_busy]
set_output_delay {*}$host -min 0.0 [get_ports seq_busy]

# RST_N is asynchronous and reaches only the two reset synchronisers, so its release keeps a bound of
# one tenth of the slower period and no hold check.
set_max_delay 50.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
