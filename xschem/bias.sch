v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bench current to six OTA bias sinks, vcm divider, switch gate rail vlead, power-down} -200 -200 0 0 0.3 0.3 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=ibias}
C {iopin.sym} -200 40 0 0 {name=p2 lab=ib0}
C {iopin.sym} -200 80 0 0 {name=p3 lab=ib1}
C {iopin.sym} -200 120 0 0 {name=p4 lab=ib2}
C {iopin.sym} -200 160 0 0 {name=p5 lab=ib3}
C {iopin.sym} -200 200 0 0 {name=p6 lab=ib4}
C {iopin.sym} -200 240 0 0 {name=p7 lab=ib5}
C {iopin.sym} -200 280 0 0 {name=p8 lab=vcm}
C {iopin.sym} -200 320 0 0 {name=p200 lab=vlead}
C {iopin.sym} -200 340 0 0 {name=p201 lab=replica_gate}
C {iopin.sym} -200 380 0 0 {name=p202 lab=vcmr}
C {iopin.sym} -200 360 0 0 {name=p9 lab=pd_a}
C {iopin.sym} -200 400 0 0 {name=p10 lab=pdb_a}
C {iopin.sym} -200 440 0 0 {name=p11 lab=vdda}
C {iopin.sym} -200 480 0 0 {name=p12 lab=vssa}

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

T {vlead: gate rail of the integrator switches} 2300 -200 0 0 0.3 0.3 {}
T {The amplifier sets vlead so that the replica, eight switch units in parallel with their channel centred on vcmr (the OTAs' own output common mode, sensed one level up), drops I (R1R + R2R) + Vos at I = 20 uA, Vos being the pair's built-in offset (M23 1.8 x M24): Ron = R1R + R2R + Vos/I for the eight, eight times that for one unit. Eight units and their current sources (then 4/4, now 5.66/2.83 of the same area) take the sigma of vlead under mismatch from 6.1 to 4.5 mV (ff_cold, 8 seeds, doc/failures.md): one unit's threshold alone was 8.3 mV. The load pair at L 4 would take it to 2.9 mV, but its slower mirror left vlead 123-211 mV off at wake. Vos rises with temperature (24.5 to 31.4 mV from -40 to 85 C), as the OTAs' 1/gm does (kT/q over their bias current), though less than in proportion, so the lead Ron C follows the OTAs' speed over process, temperature and supply, not only the poly (design review R19).} 2300 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 200 0 0 {name=M16 L=3 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2280 200 0 0 {name=p301 lab=ibias}
C {lab_pin.sym} 2320 200 0 0 {name=p302 lab=vssa}
C {lab_pin.sym} 2320 170 0 0 {name=p303 lab=pg}
C {lab_pin.sym} 2320 230 0 0 {name=p304 lab=vssa}
T {copy of the input diode, 20 uA; its vds is pg, vdda less the pfet diode's vsg: the least headroom at ss_cold until M17's density was halved} 2260 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2550 0 0 0 {name=M17 L=2.83 W=5.66 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2530 0 0 0 {name=p305 lab=pg}
C {lab_pin.sym} 2570 0 0 0 {name=p306 lab=vdda}
C {lab_pin.sym} 2570 -30 0 0 {name=p307 lab=vdda}
C {lab_pin.sym} 2570 30 0 0 {name=p308 lab=pg}
T {pfet diode, 20 uA, 8 units of 5.66/2.83: the area of a 4/4 unit for matching, at twice its W/L for half the current density, so that vsg falls (1.30 against 1.37 V at ss_cold) and pg stands high enough for M16: 0.31 against 0.24 V at ss_cold, M16's vds - vdsat 105.7 against 40.05 mV (headroom bench at ss_cold, design review R17). Not 16 units of 4/4: twice the gate area on pg left vlead 5.2 mV short at I6's release at ss_cold (tran bench, lead_settle)} 2510 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=M18 L=2.83 W=5.66 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2780 0 0 0 {name=p309 lab=pg}
C {lab_pin.sym} 2820 0 0 0 {name=p310 lab=vdda}
C {lab_pin.sym} 2820 -30 0 0 {name=p311 lab=vdda}
C {lab_pin.sym} 2820 30 0 0 {name=p312 lab=xa}
T {20 uA into the replica, 8 units as M17} 2760 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3050 0 0 0 {name=M19 L=2.83 W=5.66 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3030 0 0 0 {name=p313 lab=pg}
C {lab_pin.sym} 3070 0 0 0 {name=p314 lab=vdda}
C {lab_pin.sym} 3070 -30 0 0 {name=p315 lab=vdda}
C {lab_pin.sym} 3070 30 0 0 {name=p316 lab=xb}
T {20 uA into the resistor, 8 units} 3010 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 0 0 0 {name=M20 L=2.83 W=5.66 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3280 0 0 0 {name=p317 lab=pg}
C {lab_pin.sym} 3320 0 0 0 {name=p318 lab=vdda}
C {lab_pin.sym} 3320 -30 0 0 {name=p319 lab=vdda}
C {lab_pin.sym} 3320 30 0 0 {name=p320 lab=td}
T {20 uA, amplifier tail, 8 units as M17} 3260 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 200 0 0 {name=M21 L=1 W=120 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3280 200 0 0 {name=p321 lab=td}
C {lab_pin.sym} 3320 200 0 0 {name=p322 lab=vssa}
C {lab_pin.sym} 3320 170 0 0 {name=p323 lab=td}
C {lab_pin.sym} 3320 230 0 0 {name=p324 lab=vssa}
T {tail diode, W 120 for a low vdsat; the tail halves and the second-stage sink copy it} 3260 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3550 400 0 0 {name=M22 L=1 W=60 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3530 400 0 0 {name=p325 lab=td}
C {lab_pin.sym} 3570 400 0 0 {name=p326 lab=vssa}
C {lab_pin.sym} 3570 370 0 0 {name=p327 lab=tail_a}
C {lab_pin.sym} 3570 430 0 0 {name=p328 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 3800 400 0 0 {name=M22B L=1 W=60 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3780 400 0 0 {name=p601 lab=td}
C {lab_pin.sym} 3820 400 0 0 {name=p602 lab=vssa}
C {lab_pin.sym} 3820 370 0 0 {name=p603 lab=tail_b}
C {lab_pin.sym} 3820 430 0 0 {name=p604 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 3680 330 0 0 {name=RDEG W=1.41 L=80 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3680 300 0 0 {name=p605 lab=tail_a}
C {lab_pin.sym} 3680 360 0 0 {name=p606 lab=tail_b}
C {lab_pin.sym} 3660 330 0 0 {name=p607 lab=vssa}
T {degeneration, about 18 kOhm (L 80) between the tail halves: the pair's gm falls several times in weak inversion, so the loop's unity gain sits well under the pole at the replica node xa while the tail still slews the Miller capacitor; no DC drop. The loads' and tail halves' mismatch reaches the input through that low gm: at L 160 they carried 79% of the gate drive's spread (9.1 mV sigma at ss, 85 C, 1.98 V, design/lead_shares.tcl); L 80 with the larger loads takes it to 5.5 mV; lead_pm falls from 80.0 and 79.0 to 66.1 and 67.3 deg at ff_cold and ff_hot (stab bench), lead_pm_ends at ff_hot from 78.0 to 66.0 deg. At L 70 an earlier, wider M23 left 52.7 deg at ff_cold} 3600 500 0 0 0.2 0.2 {}
T {tail split in two 10 uA halves, W 60 each against W 120 of the diode M21, for a low vdsat: 50 mV of headroom at ss_cold under the lvt pair} 3510 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3550 200 0 0 {name=M23 L=2 W=72 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3530 200 0 0 {name=p329 lab=xb}
C {lab_pin.sym} 3570 200 0 0 {name=p330 lab=vssa}
C {lab_pin.sym} 3570 170 0 0 {name=p331 lab=ld}
C {lab_pin.sym} 3570 230 0 0 {name=p332 lab=tail_a}
T {lvt pair, M23 W 72 against M24 W 40, L 2: at equal tail halves (RDEG carries no DC at balance) xb sits Vos below xa: 28 mV at tt, 24.5 mV at -40 C, 31.4 mV at 85 C (operating points at the five corners), most of the replica's 32 mV; inputs near vcmr; xa on the output side, the second stage inverts; wide for a low vgs under the 50 mV headroom} 3510 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3800 200 0 0 {name=M24 L=2 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3780 200 0 0 {name=p333 lab=xa}
C {lab_pin.sym} 3820 200 0 0 {name=p334 lab=vssa}
C {lab_pin.sym} 3820 170 0 0 {name=p335 lab=out1}
C {lab_pin.sym} 3820 230 0 0 {name=p336 lab=tail_b}
T {lvt pair} 3760 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3550 0 0 0 {name=M25 L=2.83 W=22.6 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3530 0 0 0 {name=p337 lab=ld}
C {lab_pin.sym} 3570 0 0 0 {name=p338 lab=vdda}
C {lab_pin.sym} 3570 -30 0 0 {name=p339 lab=vdda}
C {lab_pin.sym} 3570 30 0 0 {name=p340 lab=ld}
T {load diode, twice the area of 16/2 at its W/L: the lvt pfet matches worst (10.9 mV um); L 4 at W/L 8 slowed the mirror too much at wake} 3510 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3800 0 0 0 {name=M26 L=2.83 W=22.6 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3780 0 0 0 {name=p341 lab=ld}
C {lab_pin.sym} 3820 0 0 0 {name=p342 lab=vdda}
C {lab_pin.sym} 3820 -30 0 0 {name=p343 lab=vdda}
C {lab_pin.sym} 3820 30 0 0 {name=p344 lab=out1}
T {load} 3760 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 200 0 0 {name=M27 L=0.15 W=2.9 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2780 200 0 0 {name=p345 lab=replica_gate}
C {lab_pin.sym} 2820 200 0 0 {name=p346 lab=vssa}
C {lab_pin.sym} 2820 170 0 0 {name=p347 lab=xa}
C {lab_pin.sym} 2820 230 0 0 {name=p348 lab=yb}
T {replica: eight switch units (mult 8), triode at about 32 mV; its gate is a pin of its own, joined to vlead one level up through the stab bench's probe} 2760 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3050 200 0 0 {name=R1R W=1.41 L=3.2 model=res_high_po spiceprefix=X mult=8}
C {lab_pin.sym} 3050 170 0 0 {name=p349 lab=xb}
C {lab_pin.sym} 3050 230 0 0 {name=p350 lab=vcmr}
C {lab_pin.sym} 3030 200 0 0 {name=p351 lab=vssa}
T {half of R, set on the ac bench at the five corners; eight in parallel, one per replica unit} 3080 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3050 400 0 0 {name=R2R W=1.41 L=3.2 model=res_high_po spiceprefix=X mult=8}
C {lab_pin.sym} 3050 370 0 0 {name=p352 lab=vcmr}
C {lab_pin.sym} 3050 430 0 0 {name=p353 lab=yb}
C {lab_pin.sym} 3030 400 0 0 {name=p354 lab=vssa}
T {other half, eight in parallel} 3080 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 400 0 0 {name=M28 L=3 W=1.5 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2780 400 0 0 {name=p355 lab=nd}
C {lab_pin.sym} 2820 400 0 0 {name=p356 lab=vssa}
C {lab_pin.sym} 2820 370 0 0 {name=p357 lab=yb}
C {lab_pin.sym} 2820 430 0 0 {name=p358 lab=vssa}
T {16 units against M34's 8: sinks 40 uA, M18's and M19's 20 uA each, so the vcm tap carries no net current} 2760 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2550 -250 0 0 {name=M29 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2530 -250 0 0 {name=p359 lab=pdb_a}
C {lab_pin.sym} 2570 -250 0 0 {name=p360 lab=vdda}
C {lab_pin.sym} 2570 -280 0 0 {name=p361 lab=vdda}
C {lab_pin.sym} 2570 -220 0 0 {name=p362 lab=pg}
T {pd clamp} 2510 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3550 -250 0 0 {name=M30 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3530 -250 0 0 {name=p363 lab=pdb_a}
C {lab_pin.sym} 3570 -250 0 0 {name=p364 lab=vdda}
C {lab_pin.sym} 3570 -280 0 0 {name=p365 lab=vdda}
C {lab_pin.sym} 3570 -220 0 0 {name=p366 lab=ld}
T {pd clamp} 3510 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 600 0 0 {name=M31 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3280 600 0 0 {name=p367 lab=pd_a}
C {lab_pin.sym} 3320 600 0 0 {name=p368 lab=vssa}
C {lab_pin.sym} 3320 570 0 0 {name=p369 lab=td}
C {lab_pin.sym} 3320 630 0 0 {name=p370 lab=vssa}
T {pd clamp} 3260 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3800 600 0 0 {name=M32 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3780 600 0 0 {name=p371 lab=pd_a}
C {lab_pin.sym} 3820 600 0 0 {name=p372 lab=vssa}
C {lab_pin.sym} 3820 570 0 0 {name=p373 lab=vlead}
C {lab_pin.sym} 3820 630 0 0 {name=p374 lab=vssa}
T {pd clamp: vlead to vssa opens every switch} 3760 660 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 2550 400 0 0 {name=M33 L=2.83 W=5.66 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2530 400 0 0 {name=p400 lab=pg}
C {lab_pin.sym} 2570 400 0 0 {name=p401 lab=vdda}
C {lab_pin.sym} 2570 370 0 0 {name=p402 lab=vdda}
C {lab_pin.sym} 2570 430 0 0 {name=p403 lab=nd}
T {20 uA, 8 units as M17} 2510 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2550 600 0 0 {name=M34 L=3 W=1.5 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2530 600 0 0 {name=p404 lab=nd}
C {lab_pin.sym} 2570 600 0 0 {name=p405 lab=vssa}
C {lab_pin.sym} 2570 570 0 0 {name=p406 lab=nd}
C {lab_pin.sym} 2570 630 0 0 {name=p407 lab=vssa}
T {sink diode, 8 units} 2510 660 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 4050 0 0 0 {name=M35 L=2 W=16 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4030 0 0 0 {name=p501 lab=out1}
C {lab_pin.sym} 4070 0 0 0 {name=p502 lab=vdda}
C {lab_pin.sym} 4070 -30 0 0 {name=p503 lab=vdda}
C {lab_pin.sym} 4070 30 0 0 {name=p504 lab=vlead}
T {second stage, 20 uA on four units of W/L 8, twice the loads' W/L: out1 rests where ld does, so the pair has no systematic offset (L 2 against the loads' 2.83 moves it by under 1 mV of gate drive)} 4010 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4050 200 0 0 {name=M36 L=1 W=120 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4030 200 0 0 {name=p505 lab=td}
C {lab_pin.sym} 4070 200 0 0 {name=p506 lab=vssa}
C {lab_pin.sym} 4070 170 0 0 {name=p507 lab=vlead}
C {lab_pin.sym} 4070 230 0 0 {name=p508 lab=vssa}
T {second-stage sink, 20 uA, W 120 as the diode} 4010 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4300 100 0 0 {name=C2 model=cap_mim_m3_1 W=19.6 L=19.6 MF=2 spiceprefix=X}
C {lab_pin.sym} 4300 70 0 0 {name=p509 lab=cz}
C {lab_pin.sym} 4300 130 0 0 {name=p510 lab=cb}
T {Miller 1.5 pF in two 19.6 um plates (the kit draws 30 um at most), bottom plate (second terminal) on cb, joined to vlead through M38, the driven node; the switch gates put 2-3 pF on vlead. 1.5 pF, not 2: the crossing rises by a third (2.3-4.7 MHz at the five corners) and vlead follows vcmr while the OTAs settle at wake} 4330 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4500 100 0 0 {name=RZ W=1.41 L=55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4500 70 0 0 {name=p621 lab=out1}
C {lab_pin.sym} 4500 130 0 0 {name=p622 lab=cz}
C {lab_pin.sym} 4480 100 0 0 {name=p623 lab=vssa}
T {nulling resistor, about 12.7 kOhm; with M38 (3.2-4.1 kOhm) about 16.5 kOhm against 1/gm35 of 3.7-4.9 kOhm (operating points, five corners): a left-half-plane zero near 8.5 MHz, twice the crossing, adds the phase that lead_pm reads (76-95 deg). When the first stage lets go of out1 at the end of a slew, out1 rises by its current times RZ at once, which brakes M35. At L 21 (4.8 kOhm, zero on the pole at vlead) 67.7 deg at ff_cold} 4530 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4050 -250 0 0 {name=M37 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4030 -250 0 0 {name=p511 lab=pdb_a}
C {lab_pin.sym} 4070 -250 0 0 {name=p512 lab=vdda}
C {lab_pin.sym} 4070 -280 0 0 {name=p513 lab=vdda}
C {lab_pin.sym} 4070 -220 0 0 {name=p514 lab=out1}
T {pd clamp} 4010 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4300 300 0 0 {name=M38 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4280 300 0 0 {name=p624 lab=pd_a}
C {lab_pin.sym} 4320 270 0 0 {name=p625 lab=cb}
C {lab_pin.sym} 4320 300 0 0 {name=p626 lab=vdda}
C {lab_pin.sym} 4320 330 0 0 {name=p627 lab=vlead}
T {Miller switch: joins C2 to vlead while powered, parts them in power-down, so that C2 holds 0 V there (cb and cz both at vdda) against the vdda it held with its plate on vlead; at the operating point it holds out1 - vlead, -0.62 to +0.13 V over the corners, so at wake the first stage moves about 1 pC, not 4.5 pC, before vlead settles (note "vlead not settled at the first release"). Gate at vssa while powered: vsg = vlead, 3.2-4.1 kOhm in series with RZ. L 0.35: at L 0.15 it leaked 146 nA from cb to the clamped vlead in power-down at ff_hot (pd bench)} 4260 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4300 600 0 0 {name=M39 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4280 600 0 0 {name=p628 lab=pdb_a}
C {lab_pin.sym} 4320 570 0 0 {name=p629 lab=vdda}
C {lab_pin.sym} 4320 600 0 0 {name=p630 lab=vdda}
C {lab_pin.sym} 4320 630 0 0 {name=p631 lab=cb}
T {pd clamp: C2's bottom plate to vdda, as out1 and cz are} 4260 660 0 0 0.2 0.2 {}
