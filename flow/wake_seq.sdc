# wake_seq at 20 MHz, timed at the slow and fast Liberty corners with a 5% derate

create_clock -name clk -period 50.0 [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.10 [get_clocks clk]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
# A buf_2 stands for the logic that drives the pins. The 20 fF on each output is an
# estimate of the output buffer, the level shifter's input and the wire between.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# asynchronous inputs
# pd and rst_n clear every flop at once. When the clear releases, every flop but the
# synchroniser's first stage has its own value at D, so only that stage can go
# metastable, and it is the synchroniser. Their recovery and their path to the outputs
# are timed within a cycle; removal is not, since the release is asynchronous by design.
set async_inputs [get_ports {pd rst_n}]
set_input_delay 0.0 -clock clk $async_inputs
set_false_path -hold -from $async_inputs

# outputs
# short[5:0] and ready drive the analog switches through level shifters with no clock of
# their own: they must settle within half a cycle of the edge that moved them.
set_output_delay 25.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
