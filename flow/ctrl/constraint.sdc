current_design hb_ctrl

# CLKB runs at 20 MHz at most (50 ns); timed at 40 ns for margin
create_clock -name clkb -period 40 [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clkb]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {rst_n speed_req[*]}]
set_load 0.02 [get_ports {spd1 spd0 ready}]

# The request and the reset come from outside CLKB's domain and meet two-flop synchronisers:
# their delay is bounded to a quarter period and they have no hold check.
set asynchronous [get_ports {rst_n speed_req[*]}]
set_input_delay 0 -clock clkb $asynchronous
set_max_delay 10 -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous

# READY goes to the ADC's logic on CLK, SPD1 and SPD0 to the reference's filter switches
set_output_delay 8 -clock clkb [get_ports {spd1 spd0 ready}]
set_output_delay -min 0 -clock clkb [get_ports {spd1 spd0 ready}]
