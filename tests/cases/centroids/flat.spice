* Magic's netlist of offcentre.ext: the nodes as Magic names them
.subckt flat
X0 a_1# a_2# a_3# a_4# sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35
X1 a_5# a_6# a_3# a_4# sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35
X2 a_7# a_8# a_9# a_9# sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35
X3 a_10# a_11# a_12# a_12# sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35
X4 a_13# a_14# sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5
X5 a_15# a_16# sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5
X6 a_17# a_13# a_18# sky130_fd_pr__res_high_po_1p41 l=1
X7 a_19# a_15# a_18# sky130_fd_pr__res_high_po_1p41 l=1
.ends
