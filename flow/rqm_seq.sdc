# rqm_seq: 32 MHz CLK; 5 % on-chip derate, early and late, on cells and nets.
current_design rqm_seq

set clk_period 31.25
create_clock -name clk -period $clk_period [get_ports CLK]
set_clock_uncertainty 0.25 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PD is asynchronous to CLK: it sets pdq at once, and pdq's own release on E1 is what the
# wake timeline counts from (a PD fall inside pdq's recovery window moves E1 by one clock,
# which the timeline allows). pdq's clock-to-Q paths into the other flops' clears are timed.
set_false_path -from [get_ports PD]

# The enables and READY go to the analog blocks and the bench, which sample nothing on CLK:
# a fifth of the period is reserved at each, and a kit buffer's input load.
set_output_delay [expr {0.2 * $clk_period}] -clock clk [all_outputs]
set_load 0.005 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {CLK PD}]
