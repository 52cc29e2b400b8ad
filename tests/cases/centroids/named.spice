* the same netlist with the nodes named as LVS names them
.subckt ota
X0 foldp inp tail vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35
X1 foldn inn tail vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35
X2 cmo sense csa csa sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35
X3 cmx vcm csb csb sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35
X4 zp outp sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5
X5 zn outn sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5
X6 o1p zp vssa sky130_fd_pr__res_high_po_1p41 l=1
X7 o1n zn vssa sky130_fd_pr__res_high_po_1p41 l=1
.ends
