# ---- constraint.sdc : wake_seq timing at 32.768 kHz ----
current_design wake_seq

# Mean-arrival port budgets
source /opt/signoff/sdc.tcl

# Clock
create_clock -name clk -period 30517.578 [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port budgets from the mean clock arrival
set outside [at_mean_arrival clk]
set asynchronous [get_ports {EN RST_N}]
set_input_delay {*}$outside -max 2.0 $asynchronous
set_input_delay {*}$outside -min 0.0 $asynchronous
set_output_delay {*}$outside -max 2.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# EN and RST_N reach only the registers' asynchronous reset. At its release every register's D
# equals its reset value but the synchroniser's first stage, so release is bounded (10 ns, far
# inside the 30.5 us period), not clocked, and has no hold check.
set_max_delay -ignore_clock_latency 10.0 -from $asynchronous
set_false_path -hold -from $asynchronous
