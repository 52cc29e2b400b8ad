v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bench current to six OTA bias sinks, vcm divider, power-down} -200 -200 0 0 0.3 0.3 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=ibias}
C {iopin.sym} -200 40 0 0 {name=p2 lab=ib0}
C {iopin.sym} -200 80 0 0 {name=p3 lab=ib1}
C {iopin.sym} -200 120 0 0 {name=p4 lab=ib2}
C {iopin.sym} -200 160 0 0 {name=p5 lab=ib3}
C {iopin.sym} -200 200 0 0 {name=p6 lab=ib4}
C {iopin.sym} -200 240 0 0 {name=p7 lab=ib5}
C {iopin.sym} -200 280 0 0 {name=p8 lab=vcm}
C {iopin.sym} -200 320 0 0 {name=p9 lab=pd_a}
C {iopin.sym} -200 360 0 0 {name=p10 lab=pdb_a}
C {iopin.sym} -200 400 0 0 {name=p11 lab=vdda}
C {iopin.sym} -200 440 0 0 {name=p12 lab=vssa}

T {mirror input diode} 0 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M1 L=3 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=p13 lab=ibias}
C {lab_pin.sym} 20 170 0 0 {name=p14 lab=ibias}
C {lab_pin.sym} 20 230 0 0 {name=p15 lab=vssa}
C {lab_pin.sym} 20 200 0 0 {name=p16 lab=vssa}
T {long L for matching and ro, vov about 0.2 V} -40 260 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 150 200 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 130 200 0 0 {name=p17 lab=pd_a}
C {lab_pin.sym} 170 170 0 0 {name=p18 lab=ibias}
C {lab_pin.sym} 170 230 0 0 {name=p19 lab=vssa}
C {lab_pin.sym} 170 200 0 0 {name=p20 lab=vssa}
T {gate line clamp, small} 110 260 0 0 0.2 0.2 {}

T {six outputs, one per OTA} 300 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=M3 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 100 0 0 {name=p21 lab=pdb_a}
C {lab_pin.sym} 320 70 0 0 {name=p22 lab=ib0}
C {lab_pin.sym} 320 130 0 0 {name=p23 lab=drain0}
C {lab_pin.sym} 320 100 0 0 {name=p24 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M4 L=3 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 200 0 0 {name=p25 lab=ibias}
C {lab_pin.sym} 320 170 0 0 {name=p26 lab=drain0}
C {lab_pin.sym} 320 230 0 0 {name=p27 lab=vssa}
C {lab_pin.sym} 320 200 0 0 {name=p28 lab=vssa}
T {pdb_a switch over a matched sink; drops 0.18 V at tt, the sink keeps 0.7 V} 260 260 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 500 100 0 0 {name=M5 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 100 0 0 {name=p29 lab=pdb_a}
C {lab_pin.sym} 520 70 0 0 {name=p30 lab=ib1}
C {lab_pin.sym} 520 130 0 0 {name=p31 lab=drain1}
C {lab_pin.sym} 520 100 0 0 {name=p32 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=M6 L=3 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 200 0 0 {name=p33 lab=ibias}
C {lab_pin.sym} 520 170 0 0 {name=p34 lab=drain1}
C {lab_pin.sym} 520 230 0 0 {name=p35 lab=vssa}
C {lab_pin.sym} 520 200 0 0 {name=p36 lab=vssa}

C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=M7 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 100 0 0 {name=p37 lab=pdb_a}
C {lab_pin.sym} 720 70 0 0 {name=p38 lab=ib2}
C {lab_pin.sym} 720 130 0 0 {name=p39 lab=drain2}
C {lab_pin.sym} 720 100 0 0 {name=p40 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 700 200 0 0 {name=M8 L=3 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 200 0 0 {name=p41 lab=ibias}
C {lab_pin.sym} 720 170 0 0 {name=p42 lab=drain2}
C {lab_pin.sym} 720 230 0 0 {name=p43 lab=vssa}
C {lab_pin.sym} 720 200 0 0 {name=p44 lab=vssa}

C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=M9 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 100 0 0 {name=p45 lab=pdb_a}
C {lab_pin.sym} 920 70 0 0 {name=p46 lab=ib3}
C {lab_pin.sym} 920 130 0 0 {name=p47 lab=drain3}
C {lab_pin.sym} 920 100 0 0 {name=p48 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=M10 L=3 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 200 0 0 {name=p49 lab=ibias}
C {lab_pin.sym} 920 170 0 0 {name=p50 lab=drain3}
C {lab_pin.sym} 920 230 0 0 {name=p51 lab=vssa}
C {lab_pin.sym} 920 200 0 0 {name=p52 lab=vssa}

C {sky130_fd_pr/nfet_01v8.sym} 1100 100 0 0 {name=M11 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 100 0 0 {name=p53 lab=pdb_a}
C {lab_pin.sym} 1120 70 0 0 {name=p54 lab=ib4}
C {lab_pin.sym} 1120 130 0 0 {name=p55 lab=drain4}
C {lab_pin.sym} 1120 100 0 0 {name=p56 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1100 200 0 0 {name=M12 L=3 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 200 0 0 {name=p57 lab=ibias}
C {lab_pin.sym} 1120 170 0 0 {name=p58 lab=drain4}
C {lab_pin.sym} 1120 230 0 0 {name=p59 lab=vssa}
C {lab_pin.sym} 1120 200 0 0 {name=p60 lab=vssa}

C {sky130_fd_pr/nfet_01v8.sym} 1300 100 0 0 {name=M13 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 100 0 0 {name=p61 lab=pdb_a}
C {lab_pin.sym} 1320 70 0 0 {name=p62 lab=ib5}
C {lab_pin.sym} 1320 130 0 0 {name=p63 lab=drain5}
C {lab_pin.sym} 1320 100 0 0 {name=p64 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1300 200 0 0 {name=M14 L=3 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 200 0 0 {name=p65 lab=ibias}
C {lab_pin.sym} 1320 170 0 0 {name=p66 lab=drain5}
C {lab_pin.sym} 1320 230 0 0 {name=p67 lab=vssa}
C {lab_pin.sym} 1320 200 0 0 {name=p68 lab=vssa}

T {vcm = 2/5 vdda, switch in the upper leg so vcm falls to vssa when off} 1500 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1600 0 0 0 {name=M15 L=0.15 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1580 0 0 0 {name=p69 lab=pd_a}
C {lab_pin.sym} 1620 -30 0 0 {name=p70 lab=vdda}
C {lab_pin.sym} 1620 30 0 0 {name=p71 lab=top}
C {lab_pin.sym} 1620 0 0 0 {name=p72 lab=vdda}
T {hvt: pfet_01v8 leaks 0.8 uA here at ff 85 C; Ron 0.2% of the divider} 1640 0 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 1800 100 0 0 {name=R1 W=1.41 L=85.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 70 0 0 {name=p73 lab=top}
C {lab_pin.sym} 1800 130 0 0 {name=p74 lab=tap1}
C {lab_pin.sym} 1780 100 0 0 {name=p75 lab=vssa}
T {20 kOhm units: 18 uA in all at 1.8 V, 24 kOhm at vcm} 1830 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 200 0 0 {name=R2 W=1.41 L=85.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 170 0 0 {name=p76 lab=tap1}
C {lab_pin.sym} 1800 230 0 0 {name=p77 lab=tap2}
C {lab_pin.sym} 1780 200 0 0 {name=p78 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1800 300 0 0 {name=R3 W=1.41 L=85.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 270 0 0 {name=p79 lab=tap2}
C {lab_pin.sym} 1800 330 0 0 {name=p80 lab=vcm}
C {lab_pin.sym} 1780 300 0 0 {name=p81 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1800 400 0 0 {name=R4 W=1.41 L=85.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 370 0 0 {name=p82 lab=vcm}
C {lab_pin.sym} 1800 430 0 0 {name=p83 lab=tap3}
C {lab_pin.sym} 1780 400 0 0 {name=p84 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1800 500 0 0 {name=R5 W=1.41 L=85.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 470 0 0 {name=p85 lab=tap3}
C {lab_pin.sym} 1800 530 0 0 {name=p86 lab=vssa}
C {lab_pin.sym} 1780 500 0 0 {name=p87 lab=vssa}

C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 400 0 0 {name=C1 model=cap_mim_m3_1 W=28.13 L=28.13 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 370 0 0 {name=p88 lab=vcm}
C {lab_pin.sym} 2000 430 0 0 {name=p89 lab=vssa}
T {vcm decoupling 1.6 pF: 2 pF settles in 450 ns at high R and C} 2030 400 0 0 0.2 0.2 {}
