current_design orcdqs_logic

# CLOCKS
# ASAP7's Liberty counts time in ps and load in fF.
set ref_period 4000
set div_period 2500
set io_fraction 0.2

create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name div -period $div_period [get_ports div]

# PORTS
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs -no_clocks]
set_load 2 [all_outputs]

# Port budgets count from the mean arrival of ref_clk at the registers: '-clock ref_clk' before the tree, and a
# reference pin at that arrival once the flow reads this file again after the tree.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival ref_clk]
set_input_delay [expr {$ref_period * $io_fraction}] {*}$outside [all_inputs -no_clocks]
set_output_delay [expr {$ref_period * $io_fraction}] {*}$outside [all_outputs]

# CROSSINGS
# The Gray count enters the reference synchroniser within one divider period, so that its bits never differ
# by more than one count at the first stage. Synthesis merges the top Gray bit with the binary one, so the
# bound names the synchroniser and the divider clock rather than the Gray registers. The clocks keep no phase
# to each other, so the hold check across is cut.
set synchroniser [get_cells edges.gray_meta*]
set_max_delay -ignore_clock_latency $div_period -from [get_clocks div] -to $synchroniser
set_false_path -hold -from [get_clocks div] -to $synchroniser

# in_window comes from the lock window's flops, clocked by up and dn, so it keeps no phase to the reference. It enters
# through a two-flop synchroniser whose first flop alone takes it, so the path into that flop is cut.
set window_synchroniser [get_cells window_meta*]
set_false_path -from [get_ports in_window] -to $window_synchroniser

# The reset is released while the divider is held and div is still, and its release reaches the divider's
# registers within one divider period. Its removal check has no phase to hold, so it is cut too.
set_max_delay -ignore_clock_latency $div_period -from [get_ports rst_n] -to [get_clocks div]
set_false_path -hold -from [get_ports rst_n] -to [get_clocks div]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
