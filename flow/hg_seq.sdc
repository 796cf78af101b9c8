current_design hg_seq

# PH0
create_clock -name ph0 -period 4.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks ph0]
set_clock_uncertainty -hold 0.05 [get_clocks ph0]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.02 [all_outputs]

# pd and reset set every flop at once and are released at any phase of PH0. On the
# first edge after a release only the synchroniser's first stage changes, because
# every other flop loads the value that it already holds.
set_false_path -from [get_ports {pd rst_n}]

# the controls are levels for the channel, which need them within one cycle of PH0
set_output_delay 0.0 -clock ph0 [all_outputs]
