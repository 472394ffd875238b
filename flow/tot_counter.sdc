create_clock -name clk -period 25 [get_ports clk]

# hits arrive at any time, so this period only gives the timer a waveform
create_clock -name hit -period 25 [get_ports hit]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_input_delay -clock clk -max 5 [get_ports rst_n]
set_input_delay -clock clk -min 0 [get_ports rst_n]
set_output_delay -clock clk -max 5 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# the capture flop is clocked by hit and cleared from the clk domain, and the synchroniser samples
# hit and the capture. Both crossings are asynchronous, so their hold checks are false. Their
# paths are bounded to 10 ns, under half a clk period, which leaves the synchroniser time to settle
# and still holds the 5 ns input budget of rst_n on its way to the clear.
set_max_delay -ignore_clock_latency -from [get_clocks hit] -to [get_clocks clk] 10
set_max_delay -ignore_clock_latency -from [get_clocks clk] -to [get_clocks hit] 10
set_false_path -hold -from [get_clocks hit] -to [get_clocks clk]
set_false_path -hold -from [get_clocks clk] -to [get_clocks hit]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
