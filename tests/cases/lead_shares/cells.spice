* two cells: a diode-connected nfet fed from a resistor, and a poly resistor of fixed width
.subckt stage in out vssa
XM1 out out vssa vssa sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' mult=1 m=1
XR1 in out vssa sky130_fd_pr__res_high_po W=1 L=16 mult=4 m=4
.ends stage
.subckt top in out vssa
xs in out vssa stage
X1 out vssa vssa sky130_fd_pr__res_high_po_1p41 l=9
X2 vssa vssa vssa vssa sky130_fd_pr__pfet_01v8_lvt w=10 l=0.25 m=4 mult=4
.ends top
