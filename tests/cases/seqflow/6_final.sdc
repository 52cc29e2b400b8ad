###############################################################################
# Created by write_sdc
###############################################################################
current_design wake_seq
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk -period 50.0000 [get_ports {clk}]
set_clock_uncertainty -setup 0.2500 clk
set_clock_uncertainty -hold 0.1000 clk
set_propagated_clock [get_clocks {clk}]
set_input_delay 0.0000 -clock [get_clocks {clk}] -add_delay [get_ports {pd}]
set_input_delay 0.0000 -clock [get_clocks {clk}] -add_delay [get_ports {rst_n}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {ready}]
set_output_delay 25.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {ready}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {short[0]}]
set_output_delay 25.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {short[0]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {short[1]}]
set_output_delay 25.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {short[1]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {short[2]}]
set_output_delay 25.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {short[2]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {short[3]}]
set_output_delay 25.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {short[3]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {short[4]}]
set_output_delay 25.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {short[4]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {short[5]}]
set_output_delay 25.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {short[5]}]
set_false_path -hold\
    -from [list [get_ports {pd}]\
           [get_ports {rst_n}]]
###############################################################################
# Environment
###############################################################################
set_load -pin_load 0.0200 [get_ports {ready}]
set_load -pin_load 0.0200 [get_ports {short[5]}]
set_load -pin_load 0.0200 [get_ports {short[4]}]
set_load -pin_load 0.0200 [get_ports {short[3]}]
set_load -pin_load 0.0200 [get_ports {short[2]}]
set_load -pin_load 0.0200 [get_ports {short[1]}]
set_load -pin_load 0.0200 [get_ports {short[0]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {clk}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {pd}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {rst_n}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
###############################################################################
# Design Rules
###############################################################################
