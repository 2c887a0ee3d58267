# belpac sequencer constraints

source /opt/signoff/sdc.tcl

# test clock
set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# tester drive and analog loads
# The widest branch puts eight enable cells and the wire across the array on en, about 50 fF.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.05 [all_outputs]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port budgets from the mean clock arrival
set outside [at_mean_arrival clk]
set inputs [all_inputs -no_clocks]
set input_max [expr {0.2 * $clk_period}]
set output_max [expr {0.2 * $clk_period}]
set_input_delay {*}$outside -max $input_max $inputs
set_input_delay {*}$outside -min [expr {0.05 * $clk_period}] $inputs
set_output_delay {*}$outside -max $output_max [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# code to en
# In normal mode code reaches en while the test clock can be stopped, so the through path gets a bound
# of its own and no hold check. The bound includes the input and output delays and the tree's latency,
# which leaves the logic about 3.5 ns.
set_max_delay -ignore_clock_latency [expr {$input_max + $output_max + 4.0}] \
    -from [get_ports code*] -to [get_ports en*]
set_false_path -hold -from [get_ports code*] -to [get_ports en*]
