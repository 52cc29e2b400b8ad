v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by design/ota_schematic.tcl from its device table; edit the table, not this file.} -400 -1180 0 0 0.3 0.3 {}
C {iopin.sym} -400 -800 0 0 {name=p100 lab=inp}
C {iopin.sym} -400 -760 0 0 {name=p101 lab=inn}
C {iopin.sym} -400 -720 0 0 {name=p102 lab=outp}
C {iopin.sym} -400 -680 0 0 {name=p103 lab=outn}
C {iopin.sym} -400 -640 0 0 {name=p104 lab=vcm}
C {iopin.sym} -400 -600 0 0 {name=p105 lab=ib}
C {iopin.sym} -400 -560 0 0 {name=p106 lab=cmo}
C {iopin.sym} -400 -520 0 0 {name=p107 lab=cmi}
C {iopin.sym} -400 -480 0 0 {name=p108 lab=pd_a}
C {iopin.sym} -400 -440 0 0 {name=p109 lab=pdb_a}
C {iopin.sym} -400 -400 0 0 {name=p110 lab=vdda}
C {iopin.sym} -400 -360 0 0 {name=p111 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -800 0 0 {name=MBD L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 -800 0 0 {name=l1 lab=ib}
C {lab_pin.sym} 220 -800 0 0 {name=l2 lab=vdda}
C {lab_pin.sym} 220 -830 0 0 {name=l3 lab=sbd}
C {lab_pin.sym} 220 -770 0 0 {name=l4 lab=ib}
T {ib diode 20 uA, unit 4/0.5} 140 -740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 -800 0 0 {name=MBA L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 -800 0 0 {name=l5 lab=ib}
C {lab_pin.sym} 480 -800 0 0 {name=l6 lab=vdda}
C {lab_pin.sym} 480 -830 0 0 {name=l7 lab=sba}
C {lab_pin.sym} 480 -770 0 0 {name=l8 lab=vbnc}
T {10 uA into vbnc} 400 -740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -800 0 0 {name=MBN L=2 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 -800 0 0 {name=l9 lab=vbnc}
C {lab_pin.sym} 740 -800 0 0 {name=l10 lab=vssa}
C {lab_pin.sym} 740 -830 0 0 {name=l11 lab=vbnc}
C {lab_pin.sym} 740 -770 0 0 {name=l12 lab=vssa}
T {vbnc diode, long L for vgs near 1.2 V} 660 -740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 -800 0 0 {name=MBC L=2 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 -800 0 0 {name=l13 lab=vbnc}
C {lab_pin.sym} 1000 -800 0 0 {name=l14 lab=vssa}
C {lab_pin.sym} 1000 -830 0 0 {name=l15 lab=bc}
C {lab_pin.sym} 1000 -770 0 0 {name=l16 lab=vssa}
T {copy of MBN, 10 uA into vbpc} 920 -740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -800 0 0 {name=MSC L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -800 0 0 {name=l17 lab=pdb_a}
C {lab_pin.sym} 1260 -800 0 0 {name=l18 lab=vssa}
C {lab_pin.sym} 1260 -830 0 0 {name=l19 lab=vbpc}
C {lab_pin.sym} 1260 -770 0 0 {name=l20 lab=bc}
T {pd series switch} 1180 -740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -800 0 0 {name=MBP L=1.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1480 -800 0 0 {name=l21 lab=vbpc}
C {lab_pin.sym} 1520 -800 0 0 {name=l22 lab=vdda}
C {lab_pin.sym} 1520 -830 0 0 {name=l23 lab=vdda}
C {lab_pin.sym} 1520 -770 0 0 {name=l24 lab=vbpc}
T {vbpc diode, long L} 1440 -740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 -800 0 0 {name=MTAIL L=0.5 W=80 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1740 -800 0 0 {name=l25 lab=ib}
C {lab_pin.sym} 1780 -800 0 0 {name=l26 lab=vdda}
C {lab_pin.sym} 1780 -830 0 0 {name=l27 lab=stail}
C {lab_pin.sym} 1780 -770 0 0 {name=l28 lab=tail}
T {tail 400 uA, 20 units} 1700 -740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2020 -800 0 0 {name=MINP L=0.35 W=300 nf=30 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2000 -800 0 0 {name=l29 lab=inp}
C {lab_pin.sym} 2040 -800 0 0 {name=l30 lab=tail}
C {lab_pin.sym} 2040 -830 0 0 {name=l31 lab=tail}
C {lab_pin.sym} 2040 -770 0 0 {name=l32 lab=foldp}
T {gm1 2.6 mS at 200 uA, wide for noise} 1960 -740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -580 0 0 {name=MINN L=0.35 W=300 nf=30 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 -580 0 0 {name=l33 lab=inn}
C {lab_pin.sym} 220 -580 0 0 {name=l34 lab=tail}
C {lab_pin.sym} 220 -610 0 0 {name=l35 lab=tail}
C {lab_pin.sym} 220 -550 0 0 {name=l36 lab=foldn}
T {input, well tied to tail} 140 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 -580 0 0 {name=MSP L=1 W=28 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -580 0 0 {name=l37 lab=cmi}
C {lab_pin.sym} 480 -580 0 0 {name=l38 lab=vssa}
C {lab_pin.sym} 480 -610 0 0 {name=l39 lab=foldp}
C {lab_pin.sym} 480 -550 0 0 {name=l40 lab=vssa}
T {sink 285 uA, vdsat 0.25 V, large area for flicker} 400 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -580 0 0 {name=MSN L=1 W=28 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 -580 0 0 {name=l41 lab=cmi}
C {lab_pin.sym} 740 -580 0 0 {name=l42 lab=vssa}
C {lab_pin.sym} 740 -610 0 0 {name=l43 lab=foldn}
C {lab_pin.sym} 740 -550 0 0 {name=l44 lab=vssa}
T {sink 285 uA} 660 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 -580 0 0 {name=MCNP L=0.25 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 -580 0 0 {name=l45 lab=vbnc}
C {lab_pin.sym} 1000 -580 0 0 {name=l46 lab=vssa}
C {lab_pin.sym} 1000 -610 0 0 {name=l47 lab=o1p}
C {lab_pin.sym} 1000 -550 0 0 {name=l48 lab=foldp}
T {nfet cascode 90 uA} 920 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -580 0 0 {name=MCNN L=0.25 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -580 0 0 {name=l49 lab=vbnc}
C {lab_pin.sym} 1260 -580 0 0 {name=l50 lab=vssa}
C {lab_pin.sym} 1260 -610 0 0 {name=l51 lab=o1n}
C {lab_pin.sym} 1260 -550 0 0 {name=l52 lab=foldn}
T {nfet cascode 90 uA} 1180 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -580 0 0 {name=MCPP L=0.35 W=24 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1480 -580 0 0 {name=l53 lab=vbpc}
C {lab_pin.sym} 1520 -580 0 0 {name=l54 lab=vdda}
C {lab_pin.sym} 1520 -610 0 0 {name=l55 lab=lp}
C {lab_pin.sym} 1520 -550 0 0 {name=l56 lab=o1p}
T {pfet cascode 90 uA} 1440 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 -580 0 0 {name=MCPN L=0.35 W=24 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1740 -580 0 0 {name=l57 lab=vbpc}
C {lab_pin.sym} 1780 -580 0 0 {name=l58 lab=vdda}
C {lab_pin.sym} 1780 -610 0 0 {name=l59 lab=ln}
C {lab_pin.sym} 1780 -550 0 0 {name=l60 lab=o1n}
T {pfet cascode 90 uA} 1700 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2020 -580 0 0 {name=MLP L=0.5 W=20 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2000 -580 0 0 {name=l61 lab=ib}
C {lab_pin.sym} 2040 -580 0 0 {name=l62 lab=vdda}
C {lab_pin.sym} 2040 -610 0 0 {name=l63 lab=slp}
C {lab_pin.sym} 2040 -550 0 0 {name=l64 lab=lp}
T {load 90 uA, 5 units} 1960 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -360 0 0 {name=MLN L=0.5 W=20 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 -360 0 0 {name=l65 lab=ib}
C {lab_pin.sym} 220 -360 0 0 {name=l66 lab=vdda}
C {lab_pin.sym} 220 -390 0 0 {name=l67 lab=sln}
C {lab_pin.sym} 220 -330 0 0 {name=l68 lab=ln}
T {load 90 uA, 5 units} 140 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 -360 0 0 {name=M2P L=0.25 W=80 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -360 0 0 {name=l69 lab=o1p}
C {lab_pin.sym} 480 -360 0 0 {name=l70 lab=vssa}
C {lab_pin.sym} 480 -390 0 0 {name=l71 lab=outp}
C {lab_pin.sym} 480 -330 0 0 {name=l72 lab=vssa}
T {gm2 6.8 mS at 440 uA} 400 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -360 0 0 {name=M2N L=0.25 W=80 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 -360 0 0 {name=l73 lab=o1n}
C {lab_pin.sym} 740 -360 0 0 {name=l74 lab=vssa}
C {lab_pin.sym} 740 -390 0 0 {name=l75 lab=outn}
C {lab_pin.sym} 740 -330 0 0 {name=l76 lab=vssa}
T {gm2 6.8 mS at 440 uA} 660 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 -360 0 0 {name=ML2P L=0.5 W=80 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 960 -360 0 0 {name=l77 lab=ib}
C {lab_pin.sym} 1000 -360 0 0 {name=l78 lab=vdda}
C {lab_pin.sym} 1000 -390 0 0 {name=l79 lab=sl2p}
C {lab_pin.sym} 1000 -330 0 0 {name=l80 lab=outp}
T {load 440 uA, 20 units} 920 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 -360 0 0 {name=ML2N L=0.5 W=80 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -360 0 0 {name=l81 lab=ib}
C {lab_pin.sym} 1260 -360 0 0 {name=l82 lab=vdda}
C {lab_pin.sym} 1260 -390 0 0 {name=l83 lab=sl2n}
C {lab_pin.sym} 1260 -330 0 0 {name=l84 lab=outn}
T {load 440 uA, 20 units} 1180 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 -360 0 0 {name=RZP W=1.41 L=1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 -390 0 0 {name=l85 lab=o1p}
C {lab_pin.sym} 1500 -330 0 0 {name=l86 lab=zp}
C {lab_pin.sym} 1480 -360 0 0 {name=l87 lab=vssa}
T {nulling, about 500 ohm} 1440 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1760 -360 0 0 {name=RZN W=1.41 L=1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1760 -390 0 0 {name=l88 lab=o1n}
C {lab_pin.sym} 1760 -330 0 0 {name=l89 lab=zn}
C {lab_pin.sym} 1740 -360 0 0 {name=l90 lab=vssa}
T {nulling, about 500 ohm} 1700 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2020 -360 0 0 {name=CCP model=cap_mim_m3_1 W=24.5 L=24.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2020 -390 0 0 {name=l91 lab=zp}
C {lab_pin.sym} 2020 -330 0 0 {name=l92 lab=outp}
T {Cc 1.2 pF, bottom plate on output} 1960 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -140 0 0 {name=CCN model=cap_mim_m3_1 W=24.5 L=24.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 -170 0 0 {name=l93 lab=zn}
C {lab_pin.sym} 200 -110 0 0 {name=l94 lab=outn}
T {Cc 1.2 pF, bottom plate on output} 140 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 460 -140 0 0 {name=RSP W=1.41 L=174 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 460 -170 0 0 {name=l95 lab=outp}
C {lab_pin.sym} 460 -110 0 0 {name=l96 lab=sense}
C {lab_pin.sym} 440 -140 0 0 {name=l97 lab=vssa}
T {sense 40 kohm} 400 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 -140 0 0 {name=RSN W=1.41 L=174 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 -170 0 0 {name=l98 lab=outn}
C {lab_pin.sym} 720 -110 0 0 {name=l99 lab=sense}
C {lab_pin.sym} 700 -140 0 0 {name=l100 lab=vssa}
T {sense 40 kohm} 660 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 -140 0 0 {name=CSP model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 980 -170 0 0 {name=l101 lab=sense}
C {lab_pin.sym} 980 -110 0 0 {name=l102 lab=outp}
T {sense bypass 0.1 pF} 920 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 -140 0 0 {name=CSN model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1240 -170 0 0 {name=l103 lab=sense}
C {lab_pin.sym} 1240 -110 0 0 {name=l104 lab=outn}
T {sense bypass 0.1 pF} 1180 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -140 0 0 {name=MEA L=0.5 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1480 -140 0 0 {name=l105 lab=ib}
C {lab_pin.sym} 1520 -140 0 0 {name=l106 lab=vdda}
C {lab_pin.sym} 1520 -170 0 0 {name=l107 lab=sea}
C {lab_pin.sym} 1520 -110 0 0 {name=l108 lab=csa}
T {error tail 80 uA, 4 units} 1440 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 -140 0 0 {name=MEB L=0.5 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1740 -140 0 0 {name=l109 lab=ib}
C {lab_pin.sym} 1780 -140 0 0 {name=l110 lab=vdda}
C {lab_pin.sym} 1780 -170 0 0 {name=l111 lab=seb}
C {lab_pin.sym} 1780 -110 0 0 {name=l112 lab=csb}
T {error tail 80 uA, 4 units} 1700 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2020 -140 0 0 {name=MES L=0.35 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2000 -140 0 0 {name=l113 lab=sense}
C {lab_pin.sym} 2040 -140 0 0 {name=l114 lab=csa}
C {lab_pin.sym} 2040 -170 0 0 {name=l115 lab=csa}
C {lab_pin.sym} 2040 -110 0 0 {name=l116 lab=cmo}
T {error pair, sense side} 1960 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 80 0 0 {name=MEV L=0.35 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 80 0 0 {name=l117 lab=vcm}
C {lab_pin.sym} 220 80 0 0 {name=l118 lab=csb}
C {lab_pin.sym} 220 50 0 0 {name=l119 lab=csb}
C {lab_pin.sym} 220 110 0 0 {name=l120 lab=cmx}
T {error pair, vcm side} 140 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 460 80 0 0 {name=RDEG W=1.41 L=1.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 460 50 0 0 {name=l121 lab=csa}
C {lab_pin.sym} 460 110 0 0 {name=l122 lab=csb}
C {lab_pin.sym} 440 80 0 0 {name=l123 lab=vssa}
T {degeneration about 620 ohm, sets CM loop gain} 400 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 80 0 0 {name=MDC L=1 W=7.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 80 0 0 {name=l124 lab=cmo}
C {lab_pin.sym} 740 80 0 0 {name=l125 lab=vssa}
C {lab_pin.sym} 740 50 0 0 {name=l126 lab=cmo}
C {lab_pin.sym} 740 110 0 0 {name=l127 lab=vssa}
T {cmo diode, sinks are 3.9 times} 660 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 80 0 0 {name=MDX L=1 W=7.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 80 0 0 {name=l128 lab=cmx}
C {lab_pin.sym} 1000 80 0 0 {name=l129 lab=vssa}
C {lab_pin.sym} 1000 50 0 0 {name=l130 lab=cmx}
C {lab_pin.sym} 1000 110 0 0 {name=l131 lab=vssa}
T {balance diode} 920 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 80 0 0 {name=MPB L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 80 0 0 {name=l132 lab=pdb_a}
C {lab_pin.sym} 1260 80 0 0 {name=l133 lab=vdda}
C {lab_pin.sym} 1260 50 0 0 {name=l134 lab=vdda}
C {lab_pin.sym} 1260 110 0 0 {name=l135 lab=ib}
T {pd clamp} 1180 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 80 0 0 {name=MPC L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 80 0 0 {name=l136 lab=pdb_a}
C {lab_pin.sym} 1520 80 0 0 {name=l137 lab=vdda}
C {lab_pin.sym} 1520 50 0 0 {name=l138 lab=vdda}
C {lab_pin.sym} 1520 110 0 0 {name=l139 lab=vbpc}
T {pd clamp} 1440 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 80 0 0 {name=MNC L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1740 80 0 0 {name=l140 lab=pd_a}
C {lab_pin.sym} 1780 80 0 0 {name=l141 lab=vssa}
C {lab_pin.sym} 1780 50 0 0 {name=l142 lab=vbnc}
C {lab_pin.sym} 1780 110 0 0 {name=l143 lab=vssa}
T {pd clamp} 1700 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 80 0 0 {name=MNO L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2000 80 0 0 {name=l144 lab=pd_a}
C {lab_pin.sym} 2040 80 0 0 {name=l145 lab=vssa}
C {lab_pin.sym} 2040 50 0 0 {name=l146 lab=cmo}
C {lab_pin.sym} 2040 110 0 0 {name=l147 lab=vssa}
T {pd clamp} 1960 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=MNI L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 300 0 0 {name=l148 lab=pd_a}
C {lab_pin.sym} 220 300 0 0 {name=l149 lab=vssa}
C {lab_pin.sym} 220 270 0 0 {name=l150 lab=cmi}
C {lab_pin.sym} 220 330 0 0 {name=l151 lab=vssa}
T {pd clamp} 140 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 300 0 0 {name=MNP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 300 0 0 {name=l152 lab=pd_a}
C {lab_pin.sym} 480 300 0 0 {name=l153 lab=vssa}
C {lab_pin.sym} 480 270 0 0 {name=l154 lab=o1p}
C {lab_pin.sym} 480 330 0 0 {name=l155 lab=vssa}
T {pd clamp, CS gate} 400 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 300 0 0 {name=MNN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 300 0 0 {name=l156 lab=pd_a}
C {lab_pin.sym} 740 300 0 0 {name=l157 lab=vssa}
C {lab_pin.sym} 740 270 0 0 {name=l158 lab=o1n}
C {lab_pin.sym} 740 330 0 0 {name=l159 lab=vssa}
T {pd clamp, CS gate} 660 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 300 0 0 {name=MWBD L=0.3 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 300 0 0 {name=l160 lab=pd_a}
C {lab_pin.sym} 1000 300 0 0 {name=l161 lab=vdda}
C {lab_pin.sym} 1000 270 0 0 {name=l162 lab=vdda}
C {lab_pin.sym} 1000 330 0 0 {name=l163 lab=sbd}
T {pd switch, 3 times the mirror width} 920 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 300 0 0 {name=MWBA L=0.3 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 300 0 0 {name=l164 lab=pd_a}
C {lab_pin.sym} 1260 300 0 0 {name=l165 lab=vdda}
C {lab_pin.sym} 1260 270 0 0 {name=l166 lab=vdda}
C {lab_pin.sym} 1260 330 0 0 {name=l167 lab=sba}
T {pd switch, 3 times the mirror width} 1180 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 300 0 0 {name=MWTAIL L=0.3 W=240 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 300 0 0 {name=l168 lab=pd_a}
C {lab_pin.sym} 1520 300 0 0 {name=l169 lab=vdda}
C {lab_pin.sym} 1520 270 0 0 {name=l170 lab=vdda}
C {lab_pin.sym} 1520 330 0 0 {name=l171 lab=stail}
T {pd switch, 3 times the mirror width} 1440 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 300 0 0 {name=MWLP L=0.3 W=60 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1740 300 0 0 {name=l172 lab=pd_a}
C {lab_pin.sym} 1780 300 0 0 {name=l173 lab=vdda}
C {lab_pin.sym} 1780 270 0 0 {name=l174 lab=vdda}
C {lab_pin.sym} 1780 330 0 0 {name=l175 lab=slp}
T {pd switch, 3 times the mirror width} 1700 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2020 300 0 0 {name=MWLN L=0.3 W=60 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2000 300 0 0 {name=l176 lab=pd_a}
C {lab_pin.sym} 2040 300 0 0 {name=l177 lab=vdda}
C {lab_pin.sym} 2040 270 0 0 {name=l178 lab=vdda}
C {lab_pin.sym} 2040 330 0 0 {name=l179 lab=sln}
T {pd switch, 3 times the mirror width} 1960 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 520 0 0 {name=MWL2P L=0.3 W=240 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 520 0 0 {name=l180 lab=pd_a}
C {lab_pin.sym} 220 520 0 0 {name=l181 lab=vdda}
C {lab_pin.sym} 220 490 0 0 {name=l182 lab=vdda}
C {lab_pin.sym} 220 550 0 0 {name=l183 lab=sl2p}
T {pd switch, 3 times the mirror width} 140 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 520 0 0 {name=MWL2N L=0.3 W=240 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 520 0 0 {name=l184 lab=pd_a}
C {lab_pin.sym} 480 520 0 0 {name=l185 lab=vdda}
C {lab_pin.sym} 480 490 0 0 {name=l186 lab=vdda}
C {lab_pin.sym} 480 550 0 0 {name=l187 lab=sl2n}
T {pd switch, 3 times the mirror width} 400 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 520 0 0 {name=MWEA L=0.3 W=48 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 520 0 0 {name=l188 lab=pd_a}
C {lab_pin.sym} 740 520 0 0 {name=l189 lab=vdda}
C {lab_pin.sym} 740 490 0 0 {name=l190 lab=vdda}
C {lab_pin.sym} 740 550 0 0 {name=l191 lab=sea}
T {pd switch, 3 times the mirror width} 660 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 520 0 0 {name=MWEB L=0.3 W=48 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 520 0 0 {name=l192 lab=pd_a}
C {lab_pin.sym} 1000 520 0 0 {name=l193 lab=vdda}
C {lab_pin.sym} 1000 490 0 0 {name=l194 lab=vdda}
C {lab_pin.sym} 1000 550 0 0 {name=l195 lab=seb}
T {pd switch, 3 times the mirror width} 920 580 0 0 0.2 0.2 {}
T {The folding sinks take their whole current from cmi, so the CMFB can pull back outputs stuck at either rail.} -400 -1100 0 0 0.3 0.3 {}
T {Every mirror pfet has its own pd switch, scaled with it, so all mirror sources see the same drop.} -400 -1060 0 0 0.3 0.3 {}
