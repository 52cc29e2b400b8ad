* bank for the trim-fit cases: 1575 fF fixed, a 125 fF unit at nominal (2 fF/um^2, sides + 0.15 um),
* binary bits of 1, 2, 4 and 8 unit plates
.subckt intcap out vg b0 b1 b2 b3 rst vlead vssa
XC1 nfix out sky130_fd_pr__cap_mim_m3_1 W=24.85 L=31.35 MF=1 m=1
XC2 n0 out sky130_fd_pr__cap_mim_m3_1 W=6.1 L=9.85 MF=1 m=1
XC3 n1 out sky130_fd_pr__cap_mim_m3_1 W=6.1 L=9.85 MF=1 m=1
XC4 n1 out sky130_fd_pr__cap_mim_m3_1 W=6.1 L=9.85 MF=1 m=1
XC5 n2 out sky130_fd_pr__cap_mim_m3_1 W=6.1 L=9.85 MF=1 m=1
XC6 n2 out sky130_fd_pr__cap_mim_m3_1 W=6.1 L=9.85 MF=1 m=1
XC7 n2 out sky130_fd_pr__cap_mim_m3_1 W=6.1 L=9.85 MF=1 m=1
XC8 n2 out sky130_fd_pr__cap_mim_m3_1 W=6.1 L=9.85 MF=1 m=1
XC9 n3 out sky130_fd_pr__cap_mim_m3_1 W=6.1 L=9.85 MF=1 m=1
XC10 n3 out sky130_fd_pr__cap_mim_m3_1 W=6.1 L=9.85 MF=1 m=1
XC11 n3 out sky130_fd_pr__cap_mim_m3_1 W=6.1 L=9.85 MF=1 m=1
XC12 n3 out sky130_fd_pr__cap_mim_m3_1 W=6.1 L=9.85 MF=1 m=1
XC13 n3 out sky130_fd_pr__cap_mim_m3_1 W=6.1 L=9.85 MF=1 m=1
XC14 n3 out sky130_fd_pr__cap_mim_m3_1 W=6.1 L=9.85 MF=1 m=1
XC15 n3 out sky130_fd_pr__cap_mim_m3_1 W=6.1 L=9.85 MF=1 m=1
XC16 n3 out sky130_fd_pr__cap_mim_m3_1 W=6.1 L=9.85 MF=1 m=1
.ends
