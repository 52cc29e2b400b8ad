* wake-up sequencer in d_cosim, outputs on kit buffers

.subckt wake_seq_cosim clk rst_n pd short0 short1 short2 short3 short4 short5 ready vddd vssd
+ params: vddd=1.8

* inputs to digital
ain [clk rst_n pd] [clk_d rst_n_d pd_d] seq_in
.model seq_in adc_bridge in_low={vddd/2} in_high={vddd/2}
+ rise_delay=0.1n fall_delay=0.1n

* sequencer in Icarus
* $ROOT is replaced with the project root by the sign-off tool.
aseq [clk_d rst_n_d pd_d]
+ [short5_d short4_d short3_d short2_d short1_d short0_d ready_d] seq_logic
.model seq_logic d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/wake_seq.vvp"] delay=0.1n

* digital to vddd levels
* The bridges default to 1 ns delay and edges, so 0.1 ns is set on each.
aout [short5_d short4_d short3_d short2_d short1_d short0_d ready_d]
+ [short5_a short4_a short3_a short2_a short1_a short0_a ready_a] seq_out
.model seq_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2}
+ t_rise=0.1n t_fall=0.1n

* output buffers
xbuf0 short0_a vssd vssd vddd vddd short0 sky130_fd_sc_hd__buf_2
xbuf1 short1_a vssd vssd vddd vddd short1 sky130_fd_sc_hd__buf_2
xbuf2 short2_a vssd vssd vddd vddd short2 sky130_fd_sc_hd__buf_2
xbuf3 short3_a vssd vssd vddd vddd short3 sky130_fd_sc_hd__buf_2
xbuf4 short4_a vssd vssd vddd vddd short4 sky130_fd_sc_hd__buf_2
xbuf5 short5_a vssd vssd vddd vddd short5 sky130_fd_sc_hd__buf_2
xbufr ready_a vssd vssd vddd vddd ready sky130_fd_sc_hd__buf_2

.ends wake_seq_cosim
