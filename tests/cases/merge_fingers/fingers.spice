* Known merges for layout/merge_fingers.tcl (tests/merge_fingers.test), in Magic's format.
.subckt cell a b c g h vdd vss
* three fingers of one nfet, the second turned round (drain and source swapped):
* one instance m=3, drain a; a's mean area (1+1+4)/3 = 2, b's (2+3+4)/3 = 3,
* a's mean perimeter (4+4+10)/3 = 6, b's (6+8+10)/3 = 8
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=2 l=0.5
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=3 pd=8 as=1 ps=4 w=2 l=0.5
C0 a b 1.5e-15
X2 a g b vss sky130_fd_pr__nfet_01v8 ad=4 pd=10 as=4 ps=10 w=2 l=0.5
* must not merge with X0: another length; another source; another gate; another model;
* another bulk
X3 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=1
X4 a g c vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=0.5
X5 a h b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=0.5
X6 a g b vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=2 l=0.5
X15 a g b vdd sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=0.5
* shorted dummies with Magic's scale suffix: m=2, as (1.5k+0.5k)/2 = 1000, ps (2k+1k)/2 = 1500
X7 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=1.5k ps=2k w=1 l=0.5
X8 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=0.5k ps=1k w=1 l=0.5
* a finger written on two lines merges with one on a line: m=2, c's area (2+4)/2 = 3
X9 c g vss vss sky130_fd_pr__nfet_01v8 ad=2 pd=6
+ as=1 ps=4 w=3 l=0.25
X10 vss g c vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=4 ps=10 w=3 l=0.25
* parallel resistors and a MIM capacitor are not fingers: kept as they are
X11 a b vss sky130_fd_pr__res_high_po_1p41 l=2
X12 a b vss sky130_fd_pr__res_high_po_1p41 l=2
X13 a b sky130_fd_pr__cap_mim_m3_1 l=5 w=5
C1 g vss 2e-15
C2 vdd vss 1.2e-14
.ends cell
* a finger of another subcircuit never joins one of the first
.subckt other a b g vss
X14 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=2 l=0.5
C3 a g 3e-16
.ends other
