* small two-level circuit for the headroom classifier's tests
.subckt amp inp out ib pd_a vdda vssa
xm1 out inp tail vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5
xm2 tail ib vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1
xm3 out out vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5
xm4 ib pd_a vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15
xr1 out inp vssa sky130_fd_pr__res_high_po w=1.41 l=10
.ends amp
.subckt lvlshift a y vdda vssa
xm1 y a vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends lvlshift
.subckt top in out ib pd vdda vssa
xa in out ib pd_a vdda vssa amp
xl pd pd_a vdda vssa lvlshift
.ends top
