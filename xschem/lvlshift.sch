v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {one bit from vddd to vdda: y = a, yb = not a} -200 -200 0 0 0.3 0.3 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=a}
C {iopin.sym} -200 40 0 0 {name=p2 lab=y}
C {iopin.sym} -200 80 0 0 {name=p3 lab=yb}
C {iopin.sym} -200 120 0 0 {name=p4 lab=vddd}
C {iopin.sym} -200 160 0 0 {name=p5 lab=vdda}
C {iopin.sym} -200 200 0 0 {name=p6 lab=vssd}
C {iopin.sym} -200 240 0 0 {name=p7 lab=vssa}

T {input inverter on vddd} 0 -80 0 0 0.2 0.2 {}
T {L 0.25 on every pfet: at L 0.15 they leak 57 nA/um at ff 85 C} 0 -120 0 0 0.2 0.2 {}
T {small} 40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.25 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=p8 lab=a}
C {lab_pin.sym} 20 -30 0 0 {name=p9 lab=vddd}
C {lab_pin.sym} 20 30 0 0 {name=p10 lab=ab}
C {lab_pin.sym} 20 0 0 0 {name=p11 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=p12 lab=a}
C {lab_pin.sym} 20 70 0 0 {name=p13 lab=ab}
C {lab_pin.sym} 20 130 0 0 {name=p14 lab=vssd}
C {lab_pin.sym} 20 100 0 0 {name=p15 lab=vssd}

T {latch} 200 -80 0 0 0.2 0.2 {}
T {weak cross-coupled pair} 240 10 0 0 0.2 0.2 {}
T {pull-downs 5x wider, win at vddd 1.62 against vdda 1.98, ss -40 C} 240 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M3 L=0.25 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=p16 lab=xb}
C {lab_pin.sym} 220 -30 0 0 {name=p17 lab=vdda}
C {lab_pin.sym} 220 30 0 0 {name=p18 lab=x}
C {lab_pin.sym} 220 0 0 0 {name=p19 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 100 0 0 {name=p20 lab=a}
C {lab_pin.sym} 220 70 0 0 {name=p21 lab=x}
C {lab_pin.sym} 220 130 0 0 {name=p22 lab=vssa}
C {lab_pin.sym} 220 100 0 0 {name=p23 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M5 L=0.25 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=p24 lab=x}
C {lab_pin.sym} 420 -30 0 0 {name=p25 lab=vdda}
C {lab_pin.sym} 420 30 0 0 {name=p26 lab=xb}
C {lab_pin.sym} 420 0 0 0 {name=p27 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=M6 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 100 0 0 {name=p28 lab=ab}
C {lab_pin.sym} 420 70 0 0 {name=p29 lab=xb}
C {lab_pin.sym} 420 130 0 0 {name=p30 lab=vssa}
C {lab_pin.sym} 420 100 0 0 {name=p31 lab=vssa}

T {output inverters} 600 -80 0 0 0.2 0.2 {}
T {edges under 1.3 ns into 300 fF} 640 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M7 L=0.25 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=p32 lab=x}
C {lab_pin.sym} 620 -30 0 0 {name=p33 lab=vdda}
C {lab_pin.sym} 620 30 0 0 {name=p34 lab=y}
C {lab_pin.sym} 620 0 0 0 {name=p35 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=M8 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 100 0 0 {name=p36 lab=x}
C {lab_pin.sym} 620 70 0 0 {name=p37 lab=y}
C {lab_pin.sym} 620 130 0 0 {name=p38 lab=vssa}
C {lab_pin.sym} 620 100 0 0 {name=p39 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M9 L=0.25 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=p40 lab=xb}
C {lab_pin.sym} 820 -30 0 0 {name=p41 lab=vdda}
C {lab_pin.sym} 820 30 0 0 {name=p42 lab=yb}
C {lab_pin.sym} 820 0 0 0 {name=p43 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=M10 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 100 0 0 {name=p44 lab=xb}
C {lab_pin.sym} 820 70 0 0 {name=p45 lab=yb}
C {lab_pin.sym} 820 130 0 0 {name=p46 lab=vssa}
C {lab_pin.sym} 820 100 0 0 {name=p47 lab=vssa}
