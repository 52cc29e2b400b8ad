v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota: fully differential two-stage OTA. Folded-cascode pfet input stage, common-source second stage, Miller compensation with nulling resistors, continuous-time resistive common-mode feedback.} -100 -1300 0 0 0.5 0.5 {}
T {The folding sinks MSP and MSN take their whole current from cmi, so the CMFB can pull back outputs stuck at either rail.
Every mirror pfet has its own pd switch (MW..., L 0.3) in its source, 3 times its mirror's width, so all mirror sources see the same drop.
pd_a high and pdb_a low: the switches open, MSC cuts the bias chain, and the clamps hold ib, vbpc at vdda and vbnc, cmo, cmi, o1p, o1n at vssa.
Sizes in um: 1 x W / L with W the total over nf fingers; a layout draws each device in its nf fingers of W/nf.} -100 -1240 0 0 0.35 0.35 {}
T {Bias from ib} -80 -1080 0 0 0.5 0.5 {layer=10}
T {CMFB: error amplifier} 980 -1080 0 0 0.5 0.5 {layer=10}
T {Input pair and folded-cascode first stage} 1785 -1080 0 0 0.5 0.5 {layer=10}
T {Second stage and Miller compensation} 2740 -1080 0 0 0.5 0.5 {layer=10}
T {CMFB: output sense} 3635 -1080 0 0 0.5 0.5 {layer=10}
L 2 960 -1090 960 -130 {dash=8}
L 2 1765 -1090 1765 -130 {dash=8}
L 2 2720 -1090 2720 -130 {dash=8}
L 2 3615 -1090 3615 -130 {dash=8}
T {pd clamp} 90 -890 0 0 0.25 0.25 {}
T {ib diode 20 uA, unit 4/0.5} 270 -770 0 1 0.25 0.25 {}
T {20 uA into vbnc;
MBD's own size,
for a close match} 490 -770 0 0 0.25 0.25 {}
T {vbnc diode, long L;
W 1.4: vbnc 1.08 V
slow and hot, room
for MBA's vdsat} 500 -250 0 0 0.25 0.25 {}
T {copy of MBN,
20 uA into vbpc;
its vdsat falls with vbnc} 690 -250 0 0 0.25 0.25 {}
T {pd series switch} 690 -370 0 0 0.25 0.25 {}
T {vbpc diode, long L; L 1.6 splits
slow-hot room of MBC and MLP} 690 -770 0 0 0.25 0.25 {}
T {pd clamp} 890 -890 0 0 0.25 0.25 {}
T {pd clamp} 390 -430 0 0 0.25 0.25 {}
T {error tail 80 uA, 4 units} 1130 -770 0 0 0.25 0.25 {}
T {error tail 80 uA, 4 units} 1490 -770 0 0 0.25 0.25 {}
T {error pair, vcm side; 4 times
the area of 40/0.35: output CM
spread 2.1 mV sigma} 1130 -610 0 0 0.25 0.25 {}
T {error pair, sense side} 1490 -610 0 0 0.25 0.25 {}
T {degeneration
about 2.1 kohm,
sets CM loop gain
with the wide pair} 1310 -705 0 0 0.25 0.25 {}
T {balance diode} 1130 -250 0 0 0.25 0.25 {}
T {cmo diode,
sinks are 3.9 times;
wide for low cmo under MES} 1490 -250 0 0 0.25 0.25 {}
T {pd clamp} 1630 -460 0 0 0.25 0.25 {}
T {pd clamp} 1990 -215 0 0 0.25 0.25 {}
T {tail 400 uA, 20 units} 2090 -770 0 0 0.25 0.25 {}
T {MINP, MINN: gm1 2.6 mS at 200 uA,
wide for noise; wells tied to tail} 1995 -585 0 0 0.25 0.25 {}
T {load 90 uA, 5 units} 2390 -770 0 0 0.25 0.25 {}
T {load 90 uA, 5 units} 2590 -770 0 0 0.25 0.25 {}
T {pfet cascode 90 uA} 2390 -650 0 0 0.25 0.25 {}
T {pfet cascode 90 uA} 2590 -650 0 0 0.25 0.25 {}
T {nfet cascode 90 uA} 2390 -430 0 0 0.25 0.25 {}
T {nfet cascode 90 uA} 2590 -430 0 0 0.25 0.25 {}
T {sink 285 uA, area
for flicker; W 44:
vds under lower vbnc;
L 0.8: less load on cmi} 2390 -250 0 0 0.25 0.25 {}
T {sink 285 uA} 2590 -250 0 0 0.25 0.25 {}
T {load 440 uA, 20 units} 3050 -770 0 0 0.25 0.25 {}
T {load 440 uA, 20 units} 3490 -770 0 0 0.25 0.25 {}
T {gm2 6.8 mS at 440 uA} 3050 -250 0 0 0.25 0.25 {}
T {gm2 6.8 mS at 440 uA} 3490 -250 0 0 0.25 0.25 {}
T {pd clamp, CS gate} 2900 -215 0 0 0.25 0.25 {}
T {pd clamp, CS gate} 3340 -215 0 0 0.25 0.25 {}
T {RZP: nulling, about 500 ohm
CCP: Cc 1.2 pF, bottom plate on output} 2780 -585 0 0 0.25 0.25 {}
T {RZN: nulling, about 500 ohm
CCN: Cc 1.2 pF, bottom plate on output} 3220 -585 0 0 0.25 0.25 {}
T {RSP, RSN: sense 40 kohm
CSP, CSN: sense bypass 0.4 pF,
scaled with the error pair's gate} 3710 -520 0 0 0.25 0.25 {}
C {ipin.sym} 1800 -680 0 0 {name=p1 lab=inp}
C {ipin.sym} 1800 -600 0 0 {name=p2 lab=inn}
C {opin.sym} 4120 -700 0 0 {name=p3 lab=outp}
C {opin.sym} 4120 -360 0 0 {name=p4 lab=outn}
C {ipin.sym} 1000 -640 0 0 {name=p5 lab=vcm}
C {ipin.sym} -100 -740 0 0 {name=p6 lab=ib}
C {opin.sym} 1700 -560 0 0 {name=p7 lab=cmo}
C {ipin.sym} 1800 -280 0 0 {name=p8 lab=cmi}
C {ipin.sym} -100 -560 0 0 {name=p9 lab=pd_a}
C {ipin.sym} -100 -480 0 0 {name=p10 lab=pdb_a}
C {iopin.sym} -100 -1000 0 1 {name=p11 lab=vdda}
C {iopin.sym} -100 -160 0 1 {name=p12 lab=vssa}
N -100 -1000 4120 -1000 {lab=vdda}
N -100 -160 4120 -160 {lab=vssa}
C {sky130_fd_pr/pfet3_01v8.sym} 60 -920 0 0 {name=MPB L=0.15 W=1 nf=1 mult=1 body=vdda ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 40 -920 0 0 {name=l1 lab=pdb_a}
N 80 -1000 80 -950 {lab=vdda}
N 80 -890 80 -740 {lab=ib}
N -100 -740 360 -740 {lab=ib}
C {sky130_fd_pr/pfet3_01v8.sym} 300 -920 0 1 {name=MWBD L=0.3 W=12 nf=1 mult=1 body=vdda ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -920 0 1 {name=l2 lab=pd_a}
N 280 -1000 280 -950 {lab=vdda}
N 280 -890 280 -830 {lab=sbd}
C {lab_wire.sym} 280 -860 0 0 {name=l3 lab=sbd}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 300 -800 0 1 {name=MBD L=0.5 W=4 nf=1 mult=1 body=vdda ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 280 -770 280 -740 {lab=ib}
N 320 -800 440 -800 {lab=ib}
N 360 -800 360 -740 {lab=ib}
C {sky130_fd_pr/pfet3_01v8.sym} 460 -920 0 0 {name=MWBA L=0.3 W=12 nf=1 mult=1 body=vdda ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -920 0 0 {name=l4 lab=pd_a}
N 480 -1000 480 -950 {lab=vdda}
N 480 -890 480 -830 {lab=sba}
C {lab_wire.sym} 480 -860 0 0 {name=l5 lab=sba}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 460 -800 0 0 {name=MBA L=0.5 W=4 nf=1 mult=1 body=vdda ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 480 -770 480 -310 {lab=vbnc}
C {lab_wire.sym} 480 -620 0 0 {name=l6 lab=vbnc}
C {sky130_fd_pr/nfet3_01v8.sym} 500 -280 0 1 {name=MBN L=2 W=1.4 nf=1 mult=1 body=vssa ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 480 -250 480 -160 {lab=vssa}
N 520 -280 640 -280 {lab=vbnc}
N 560 -280 560 -340 {lab=vbnc}
N 560 -340 480 -340 {lab=vbnc}
C {sky130_fd_pr/nfet3_01v8.sym} 660 -280 0 0 {name=MBC L=2 W=1.4 nf=1 mult=1 body=vssa ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 680 -250 680 -160 {lab=vssa}
N 680 -310 680 -370 {lab=bc}
C {lab_wire.sym} 680 -340 0 0 {name=l7 lab=bc}
C {sky130_fd_pr/nfet3_01v8.sym} 660 -400 0 0 {name=MSC L=0.15 W=2 nf=1 mult=1 body=vssa ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 -400 0 0 {name=l8 lab=pdb_a}
N 680 -430 680 -770 {lab=vbpc}
C {lab_wire.sym} 680 -600 0 0 {name=l9 lab=vbpc}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 660 -800 0 0 {name=MBP L=1.6 W=4 nf=1 mult=1 body=vdda ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 680 -1000 680 -830 {lab=vdda}
N 640 -800 640 -740 {lab=vbpc}
N 640 -740 680 -740 {lab=vbpc}
C {sky130_fd_pr/pfet3_01v8.sym} 860 -920 0 0 {name=MPC L=0.15 W=1 nf=1 mult=1 body=vdda ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 -920 0 0 {name=l10 lab=pdb_a}
N 880 -1000 880 -950 {lab=vdda}
N 880 -890 880 -700 {lab=vbpc}
N 880 -700 680 -700 {lab=vbpc}
C {sky130_fd_pr/nfet3_01v8.sym} 360 -460 0 0 {name=MNC L=0.15 W=1 nf=1 mult=1 body=vssa ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -460 0 0 {name=l11 lab=pd_a}
N 380 -490 380 -560 {lab=vbnc}
N 380 -560 480 -560 {lab=vbnc}
N 380 -430 380 -160 {lab=vssa}
N 1000 -640 1080 -640 {lab=vcm}
C {sky130_fd_pr/pfet3_01v8.sym} 1100 -920 0 0 {name=MWEB L=0.3 W=48 nf=4 mult=1 body=vdda ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 -920 0 0 {name=l12 lab=pd_a}
N 1120 -1000 1120 -950 {lab=vdda}
N 1120 -890 1120 -830 {lab=seb}
C {lab_wire.sym} 1120 -860 0 0 {name=l13 lab=seb}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1100 -800 0 0 {name=MEB L=0.5 W=16 nf=4 mult=1 body=vdda ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1080 -800 0 0 {name=l14 lab=ib}
N 1120 -770 1120 -670 {lab=csb}
C {lab_wire.sym} 1120 -740 0 0 {name=l15 lab=csb}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1100 -640 0 0 {name=MEV L=0.35 W=160 nf=16 mult=1 body=csb ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1120 -610 1120 -310 {lab=cmx}
C {lab_wire.sym} 1120 -480 0 0 {name=l16 lab=cmx}
C {sky130_fd_pr/nfet3_01v8.sym} 1100 -280 0 0 {name=MDX L=0.8 W=11.32 nf=1 mult=1 body=vssa ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1120 -250 1120 -160 {lab=vssa}
N 1080 -280 1080 -340 {lab=cmx}
N 1080 -340 1120 -340 {lab=cmx}
C {sky130_fd_pr/pfet3_01v8.sym} 1460 -920 0 0 {name=MWEA L=0.3 W=48 nf=4 mult=1 body=vdda ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1440 -920 0 0 {name=l17 lab=pd_a}
N 1480 -1000 1480 -950 {lab=vdda}
N 1480 -890 1480 -830 {lab=sea}
C {lab_wire.sym} 1480 -860 0 0 {name=l18 lab=sea}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1460 -800 0 0 {name=MEA L=0.5 W=16 nf=4 mult=1 body=vdda ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1440 -800 0 0 {name=l19 lab=ib}
N 1480 -770 1480 -670 {lab=csa}
C {lab_wire.sym} 1480 -740 0 0 {name=l20 lab=csa}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1460 -640 0 0 {name=MES L=0.35 W=160 nf=16 mult=1 body=csa ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1440 -640 0 0 {name=l21 lab=sense}
N 1480 -610 1480 -310 {lab=cmo}
C {sky130_fd_pr/nfet3_01v8.sym} 1460 -280 0 0 {name=MDC L=0.8 W=11.32 nf=1 mult=1 body=vssa ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1480 -250 1480 -160 {lab=vssa}
N 1440 -280 1440 -340 {lab=cmo}
N 1440 -340 1480 -340 {lab=cmo}
C {sky130_fd_pr/res_high_po.sym} 1270 -720 1 0 {name=RDEG W=1.41 L=8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1270 -740 0 1 {name=l22 lab=vssa}
N 1300 -720 1480 -720 {lab=csa}
N 1120 -720 1240 -720 {lab=csb}
N 1480 -560 1700 -560 {lab=cmo}
C {sky130_fd_pr/nfet3_01v8.sym} 1600 -490 0 0 {name=MNO L=0.15 W=1 nf=1 mult=1 body=vssa ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -490 0 0 {name=l23 lab=pd_a}
N 1620 -520 1620 -560 {lab=cmo}
N 1620 -460 1620 -160 {lab=vssa}
N 1800 -280 2340 -280 {lab=cmi}
C {sky130_fd_pr/nfet3_01v8.sym} 1880 -210 0 0 {name=MNI L=0.15 W=1 nf=1 mult=1 body=vssa ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1860 -210 0 0 {name=l24 lab=pd_a}
N 1900 -240 1900 -280 {lab=cmi}
N 1900 -180 1900 -160 {lab=vssa}
N 1800 -680 1940 -680 {lab=inp}
N 1800 -600 2120 -600 {lab=inn}
N 2120 -600 2120 -680 {lab=inn}
N 2120 -680 2140 -680 {lab=inn}
C {sky130_fd_pr/pfet3_01v8.sym} 2060 -920 0 0 {name=MWTAIL L=0.3 W=240 nf=20 mult=1 body=vdda ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 -920 0 0 {name=l25 lab=pd_a}
N 2080 -1000 2080 -950 {lab=vdda}
N 2080 -890 2080 -830 {lab=stail}
C {lab_wire.sym} 2080 -860 0 0 {name=l26 lab=stail}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2060 -800 0 0 {name=MTAIL L=0.5 W=80 nf=20 mult=1 body=vdda ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2040 -800 0 0 {name=l27 lab=ib}
N 2080 -770 2080 -740 {lab=tail}
N 1980 -740 2180 -740 {lab=tail}
N 1980 -740 1980 -710 {lab=tail}
N 2180 -740 2180 -710 {lab=tail}
C {lab_wire.sym} 2040 -740 0 0 {name=l28 lab=tail}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1960 -680 0 0 {name=MINP L=0.35 W=300 nf=30 mult=1 body=tail ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2160 -680 0 0 {name=MINN L=0.35 W=300 nf=30 mult=1 body=tail ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1980 -650 1980 -360 {lab=foldp}
N 1980 -360 2380 -360 {lab=foldp}
N 2180 -650 2180 -400 {lab=foldn}
N 2180 -400 2580 -400 {lab=foldn}
C {sky130_fd_pr/pfet3_01v8.sym} 2360 -920 0 0 {name=MWLP L=0.3 W=60 nf=5 mult=1 body=vdda ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2340 -920 0 0 {name=l29 lab=pd_a}
N 2380 -1000 2380 -950 {lab=vdda}
N 2380 -890 2380 -830 {lab=slp}
C {lab_wire.sym} 2380 -860 0 0 {name=l30 lab=slp}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2360 -800 0 0 {name=MLP L=0.5 W=20 nf=5 mult=1 body=vdda ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2340 -800 0 0 {name=l31 lab=ib}
N 2380 -770 2380 -710 {lab=lp}
C {lab_wire.sym} 2380 -740 0 0 {name=l32 lab=lp}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2360 -680 0 0 {name=MCPP L=0.35 W=24 nf=4 mult=1 body=vdda ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2340 -680 0 0 {name=l33 lab=vbpc}
N 2380 -650 2380 -490 {lab=o1p}
C {lab_wire.sym} 2380 -600 0 0 {name=l34 lab=o1p}
C {sky130_fd_pr/nfet3_01v8.sym} 2360 -460 0 0 {name=MCNP L=0.25 W=20 nf=4 mult=1 body=vssa ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2340 -460 0 0 {name=l35 lab=vbnc}
N 2380 -430 2380 -310 {lab=foldp}
C {lab_wire.sym} 2380 -330 0 0 {name=l36 lab=foldp}
C {sky130_fd_pr/nfet3_01v8.sym} 2360 -280 0 0 {name=MSP L=0.8 W=44 nf=4 mult=1 body=vssa ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2380 -250 2380 -160 {lab=vssa}
C {sky130_fd_pr/pfet3_01v8.sym} 2560 -920 0 0 {name=MWLN L=0.3 W=60 nf=5 mult=1 body=vdda ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 -920 0 0 {name=l37 lab=pd_a}
N 2580 -1000 2580 -950 {lab=vdda}
N 2580 -890 2580 -830 {lab=sln}
C {lab_wire.sym} 2580 -860 0 0 {name=l38 lab=sln}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2560 -800 0 0 {name=MLN L=0.5 W=20 nf=5 mult=1 body=vdda ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2540 -800 0 0 {name=l39 lab=ib}
N 2580 -770 2580 -710 {lab=ln}
C {lab_wire.sym} 2580 -740 0 0 {name=l40 lab=ln}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2560 -680 0 0 {name=MCPN L=0.35 W=24 nf=4 mult=1 body=vdda ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2540 -680 0 0 {name=l41 lab=vbpc}
N 2580 -650 2580 -490 {lab=o1n}
C {lab_wire.sym} 2580 -630 0 0 {name=l42 lab=o1n}
C {sky130_fd_pr/nfet3_01v8.sym} 2560 -460 0 0 {name=MCNN L=0.25 W=20 nf=4 mult=1 body=vssa ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 -460 0 0 {name=l43 lab=vbnc}
N 2580 -430 2580 -310 {lab=foldn}
C {lab_wire.sym} 2580 -330 0 0 {name=l44 lab=foldn}
C {sky130_fd_pr/nfet3_01v8.sym} 2560 -280 0 0 {name=MSN L=0.8 W=44 nf=4 mult=1 body=vssa ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 -280 0 0 {name=l45 lab=cmi}
N 2580 -250 2580 -160 {lab=vssa}
N 2380 -540 2760 -540 {lab=o1p}
N 2760 -540 2760 -280 {lab=o1p}
N 2760 -280 3000 -280 {lab=o1p}
C {sky130_fd_pr/nfet3_01v8.sym} 2800 -210 0 0 {name=MNP L=0.15 W=1 nf=1 mult=1 body=vssa ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2780 -210 0 0 {name=l46 lab=pd_a}
N 2820 -240 2820 -280 {lab=o1p}
N 2820 -180 2820 -160 {lab=vssa}
C {sky130_fd_pr/nfet3_01v8.sym} 3020 -280 0 0 {name=M2P L=0.25 W=80 nf=10 mult=1 body=vssa ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3040 -250 3040 -160 {lab=vssa}
C {sky130_fd_pr/pfet3_01v8.sym} 3020 -920 0 0 {name=MWL2P L=0.3 W=240 nf=20 mult=1 body=vdda ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3000 -920 0 0 {name=l47 lab=pd_a}
N 3040 -1000 3040 -950 {lab=vdda}
N 3040 -890 3040 -830 {lab=sl2p}
C {lab_wire.sym} 3040 -860 0 0 {name=l48 lab=sl2p}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 3020 -800 0 0 {name=ML2P L=0.5 W=80 nf=20 mult=1 body=vdda ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3000 -800 0 0 {name=l49 lab=ib}
N 3040 -770 3040 -310 {lab=outp}
C {sky130_fd_pr/res_high_po.sym} 2830 -420 3 0 {name=RZP W=1.41 L=1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2830 -400 3 0 {name=l50 lab=vssa}
N 2760 -420 2800 -420 {lab=o1p}
N 2860 -420 2910 -420 {lab=zp}
C {lab_wire.sym} 2890 -420 0 0 {name=l51 lab=zp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2940 -420 3 0 {name=CCP model=cap_mim_m3_1 W=24.5 L=24.5 MF=1 spiceprefix=X}
N 2970 -420 3040 -420 {lab=outp}
N 2580 -600 3200 -600 {lab=o1n}
N 3200 -600 3200 -280 {lab=o1n}
N 3200 -280 3440 -280 {lab=o1n}
C {sky130_fd_pr/nfet3_01v8.sym} 3240 -210 0 0 {name=MNN L=0.15 W=1 nf=1 mult=1 body=vssa ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 -210 0 0 {name=l52 lab=pd_a}
N 3260 -240 3260 -280 {lab=o1n}
N 3260 -180 3260 -160 {lab=vssa}
C {sky130_fd_pr/nfet3_01v8.sym} 3460 -280 0 0 {name=M2N L=0.25 W=80 nf=10 mult=1 body=vssa ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3480 -250 3480 -160 {lab=vssa}
C {sky130_fd_pr/pfet3_01v8.sym} 3460 -920 0 0 {name=MWL2N L=0.3 W=240 nf=20 mult=1 body=vdda ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3440 -920 0 0 {name=l53 lab=pd_a}
N 3480 -1000 3480 -950 {lab=vdda}
N 3480 -890 3480 -830 {lab=sl2n}
C {lab_wire.sym} 3480 -860 0 0 {name=l54 lab=sl2n}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 3460 -800 0 0 {name=ML2N L=0.5 W=80 nf=20 mult=1 body=vdda ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3440 -800 0 0 {name=l55 lab=ib}
N 3480 -770 3480 -310 {lab=outn}
C {sky130_fd_pr/res_high_po.sym} 3270 -420 3 0 {name=RZN W=1.41 L=1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3270 -400 3 0 {name=l56 lab=vssa}
N 3200 -420 3240 -420 {lab=o1n}
N 3300 -420 3350 -420 {lab=zn}
C {lab_wire.sym} 3330 -420 0 0 {name=l57 lab=zn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3380 -420 3 0 {name=CCN model=cap_mim_m3_1 W=24.5 L=24.5 MF=1 spiceprefix=X}
N 3410 -420 3480 -420 {lab=outn}
N 3040 -700 4120 -700 {lab=outp}
N 3480 -360 4120 -360 {lab=outn}
C {sky130_fd_pr/res_high_po.sym} 3700 -640 0 0 {name=RSP W=1.41 L=174 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3680 -640 0 0 {name=l58 lab=vssa}
N 3700 -700 3700 -670 {lab=outp}
N 3700 -610 3700 -530 {lab=sense}
C {sky130_fd_pr/res_high_po.sym} 3700 -420 2 1 {name=RSN W=1.41 L=174 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3680 -420 0 0 {name=l59 lab=vssa}
N 3700 -390 3700 -360 {lab=outn}
N 3700 -450 3700 -530 {lab=sense}
N 3700 -530 3920 -530 {lab=sense}
C {lab_wire.sym} 3820 -530 0 0 {name=l60 lab=sense}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3920 -640 2 1 {name=CSP model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
N 3920 -700 3920 -670 {lab=outp}
N 3920 -610 3920 -530 {lab=sense}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3920 -420 0 0 {name=CSN model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
N 3920 -450 3920 -530 {lab=sense}
N 3920 -390 3920 -360 {lab=outn}
