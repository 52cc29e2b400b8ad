v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {integrator capacitor, one side: Cfix + the bits' plates} -200 -200 0 0 0.3 0.3 {}
T {Law fitted to the five corners' trim tables (design/trim_fit.tcl, doc/trim_fit.md). Bits 0-2 set both the steps at the slowest dies (codes 0-4) and the range above code 1000, which edge_code8 holds at typical: bits 1 and 2 are larger than binary where their steps fall on more capacitance, and bit 3 lies just above bits 0-2, which puts code 0000 at the slowest dies} -200 -250 0 0 0.2 0.2 {}
T {lvt switches, gates at vlead or at bits that swing 0 to vlead: their on-resistance tracks the bias cell's replica} -200 -160 0 0 0.2 0.2 {}
T {MIM bottom plates (second terminal) on out, where the OTA output drives their substrate capacitance; top plates on the switch side, toward the summing node} -200 -130 0 0 0.2 0.2 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=out}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vg}
C {iopin.sym} -200 80 0 0 {name=p3 lab=b0}
C {iopin.sym} -200 120 0 0 {name=p4 lab=b1}
C {iopin.sym} -200 160 0 0 {name=p5 lab=b2}
C {iopin.sym} -200 200 0 0 {name=p6 lab=b3}
C {iopin.sym} -200 240 0 0 {name=p7 lab=rst}
C {iopin.sym} -200 280 0 0 {name=p8 lab=vlead}
C {iopin.sym} -200 320 0 0 {name=p9 lab=vssa}

T {Cfix = 17.14 Cu in two plates of 918.5 fF} 0 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=21.28 L=21.28 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 30 0 0 {name=p10 lab=out}
C {lab_pin.sym} 0 -30 0 0 {name=p11 lab=nfix}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 0 0 0 {name=C2 model=cap_mim_m3_1 W=21.28 L=21.28 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 30 0 0 {name=p12 lab=out}
C {lab_pin.sym} 100 -30 0 0 {name=p13 lab=nfix}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 100 0 0 {name=M1 L=0.15 W=2.94 nf=1 mult=29 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 100 0 0 {name=p18 lab=vlead}
C {lab_pin.sym} 420 70 0 0 {name=p19 lab=nfix}
C {lab_pin.sym} 420 130 0 0 {name=p20 lab=vg}
C {lab_pin.sym} 420 100 0 0 {name=p21 lab=vssa}
T {on while vlead is up; 29 x 2.94 um for 17.14 Cu, and mult keeps the unit's model bin (nf > 1 selects a wrong bin in ngspice)} 360 160 0 0 0.2 0.2 {}

T {Cu 107.2 fF with the 0.15 um edge growth} 600 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C5 model=cap_mim_m3_1 W=7.17 L=7.17 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 30 0 0 {name=p22 lab=out}
C {lab_pin.sym} 600 -30 0 0 {name=p23 lab=n0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 100 0 0 {name=M2 L=0.15 W=2.53 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 100 0 0 {name=p24 lab=b0}
C {lab_pin.sym} 620 70 0 0 {name=p25 lab=n0}
C {lab_pin.sym} 620 130 0 0 {name=p26 lab=vg}
C {lab_pin.sym} 620 100 0 0 {name=p27 lab=vssa}
T {two units a plate, W in proportion to the plate's capacitance and corrected for Ron x W (3.1% higher at 2.2 um than at 2.9 um near threshold, tt): every branch keeps the Ron x C of 2.49 um on 52.6 fF, the replica's (2.9 um on 62.5 fF) to 0.6%}  560 160 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=C6 model=cap_mim_m3_1 W=7.26 L=7.26 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 30 0 0 {name=p28 lab=out}
C {lab_pin.sym} 800 -30 0 0 {name=p29 lab=n1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 0 0 0 {name=C7 model=cap_mim_m3_1 W=7.26 L=7.26 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 30 0 0 {name=p30 lab=out}
C {lab_pin.sym} 900 -30 0 0 {name=p31 lab=n1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 100 0 0 {name=M3 L=0.15 W=2.59 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 880 100 0 0 {name=p32 lab=b1}
C {lab_pin.sym} 920 70 0 0 {name=p33 lab=n1}
C {lab_pin.sym} 920 130 0 0 {name=p34 lab=vg}
C {lab_pin.sym} 920 100 0 0 {name=p35 lab=vssa}
T {4 units} 860 160 0 0 0.2 0.2 {}
T {2 x 1.025 Cu: step 1-2 falls on more capacitance than step 0-1} 800 -120 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 0 0 0 {name=C8 model=cap_mim_m3_1 W=7.37 L=7.37 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 30 0 0 {name=p36 lab=out}
C {lab_pin.sym} 1100 -30 0 0 {name=p37 lab=n2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=C9 model=cap_mim_m3_1 W=7.37 L=7.37 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 30 0 0 {name=p38 lab=out}
C {lab_pin.sym} 1200 -30 0 0 {name=p39 lab=n2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 0 0 0 {name=C10 model=cap_mim_m3_1 W=7.37 L=7.37 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 30 0 0 {name=p40 lab=out}
C {lab_pin.sym} 1300 -30 0 0 {name=p41 lab=n2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 0 0 0 {name=C11 model=cap_mim_m3_1 W=7.37 L=7.37 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 30 0 0 {name=p42 lab=out}
C {lab_pin.sym} 1400 -30 0 0 {name=p43 lab=n2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 100 0 0 {name=M4 L=0.15 W=2.66 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1380 100 0 0 {name=p44 lab=b2}
C {lab_pin.sym} 1420 70 0 0 {name=p45 lab=n2}
C {lab_pin.sym} 1420 130 0 0 {name=p46 lab=vg}
C {lab_pin.sym} 1420 100 0 0 {name=p47 lab=vssa}
T {8 units} 1360 160 0 0 0.2 0.2 {}
T {4 x 1.056 Cu: step 3-4 (and 11-12) falls on more capacitance still} 1100 -120 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 0 0 0 {name=C12 model=cap_mim_m3_1 W=6.875 L=6.875 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 30 0 0 {name=p48 lab=out}
C {lab_pin.sym} 1600 -30 0 0 {name=p49 lab=n3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 0 0 0 {name=C13 model=cap_mim_m3_1 W=6.875 L=6.875 MF=1 spiceprefix=X}
C {lab_pin.sym} 1700 30 0 0 {name=p50 lab=out}
C {lab_pin.sym} 1700 -30 0 0 {name=p51 lab=n3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 0 0 0 {name=C14 model=cap_mim_m3_1 W=6.875 L=6.875 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 30 0 0 {name=p52 lab=out}
C {lab_pin.sym} 1800 -30 0 0 {name=p53 lab=n3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 0 0 0 {name=C15 model=cap_mim_m3_1 W=6.875 L=6.875 MF=1 spiceprefix=X}
C {lab_pin.sym} 1900 30 0 0 {name=p54 lab=out}
C {lab_pin.sym} 1900 -30 0 0 {name=p55 lab=n3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 0 0 0 {name=C16 model=cap_mim_m3_1 W=6.875 L=6.875 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 30 0 0 {name=p56 lab=out}
C {lab_pin.sym} 2000 -30 0 0 {name=p57 lab=n3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 0 0 0 {name=C17 model=cap_mim_m3_1 W=6.875 L=6.875 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 30 0 0 {name=p58 lab=out}
C {lab_pin.sym} 2100 -30 0 0 {name=p59 lab=n3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 0 0 0 {name=C18 model=cap_mim_m3_1 W=6.875 L=6.875 MF=1 spiceprefix=X}
C {lab_pin.sym} 2200 30 0 0 {name=p60 lab=out}
C {lab_pin.sym} 2200 -30 0 0 {name=p61 lab=n3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 0 0 0 {name=C19 model=cap_mim_m3_1 W=6.875 L=6.875 MF=1 spiceprefix=X}
C {lab_pin.sym} 2300 30 0 0 {name=p62 lab=out}
C {lab_pin.sym} 2300 -30 0 0 {name=p63 lab=n3}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 100 0 0 {name=M5 L=0.15 W=2.35 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2280 100 0 0 {name=p64 lab=b3}
C {lab_pin.sym} 2320 70 0 0 {name=p65 lab=n3}
C {lab_pin.sym} 2320 130 0 0 {name=p66 lab=vg}
C {lab_pin.sym} 2320 100 0 0 {name=p67 lab=vssa}
T {16 units} 2260 160 0 0 0.2 0.2 {}
T {8 x 0.921 Cu = 7.37 Cu, 0.10 Cu above bits 0-2 (7.27 Cu): code 1000 lies above 0111 at every corner (0.085 Cu at the low cap setting), where the bits' weights in the filter move by up to 0.03 Cu from their plates'} 1600 -120 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 2600 100 0 0 {name=M6 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 100 0 0 {name=p68 lab=rst}
C {lab_pin.sym} 2620 70 0 0 {name=p69 lab=out}
C {lab_pin.sym} 2620 130 0 0 {name=p70 lab=vg}
C {lab_pin.sym} 2620 100 0 0 {name=p71 lab=vssa}
T {reset short: about 300 Ohm at vcm} 2560 160 0 0 0.2 0.2 {}
