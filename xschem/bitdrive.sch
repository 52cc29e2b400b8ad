v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {one code bit onto the vlead rail: y = not a, 0 or vlead} -200 -200 0 0 0.3 0.3 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=a}
C {iopin.sym} -200 40 0 0 {name=p2 lab=y}
C {iopin.sym} -200 80 0 0 {name=p3 lab=vlead}
C {iopin.sym} -200 120 0 0 {name=p4 lab=vssa}

T {a swings 0 to vdda, so the pfet is held off with its gate above its source} 0 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=p5 lab=a}
C {lab_pin.sym} 20 -30 0 0 {name=p6 lab=vlead}
C {lab_pin.sym} 20 30 0 0 {name=p7 lab=y}
C {lab_pin.sym} 20 0 0 0 {name=p8 lab=vlead}
T {well at vlead; charges up to 16 switch gates per intcap} 40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=p9 lab=a}
C {lab_pin.sym} 20 70 0 0 {name=p10 lab=y}
C {lab_pin.sym} 20 130 0 0 {name=p11 lab=vssa}
C {lab_pin.sym} 20 100 0 0 {name=p12 lab=vssa}
T {small} 40 150 0 0 0.2 0.2 {}
