v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -700 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -660 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -600 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 -560 0 0 {name=p4 lab=INN}
C {opin.sym} -300 -600 0 0 {name=p5 lab=OUTP}
C {opin.sym} -300 -560 0 0 {name=p6 lab=OUTN}
C {ipin.sym} -400 -500 0 0 {name=p7 lab=VBN}
C {ipin.sym} -400 -460 0 0 {name=p8 lab=VBP}
C {ipin.sym} -400 -420 0 0 {name=p9 lab=VCMFB}
C {ipin.sym} -400 -360 0 0 {name=p10 lab=GN1}
C {ipin.sym} -400 -320 0 0 {name=p11 lab=GN2}
C {ipin.sym} -400 -280 0 0 {name=p12 lab=GP1}
C {ipin.sym} -400 -240 0 0 {name=p13 lab=GP2}
C {opin.sym} -300 -360 0 0 {name=p14 lab=FN1}
C {opin.sym} -300 -320 0 0 {name=p15 lab=FN2}
C {opin.sym} -300 -280 0 0 {name=p16 lab=FP1}
C {opin.sym} -300 -240 0 0 {name=p17 lab=FP2}
T {INP side folds into OUTN} -400 -180 0 0 0.3 0.3 {}

C {sky130_fd_pr/pfet_01v8.sym} 400 -700 0 0 {name=MT L=1 W=864 nf=108 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -730 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 380 -700 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 420 -700 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 420 -670 0 1 {name=l4 lab=TAIL}
T {tail, 36 PMOS units of 24 um, 0.36 mA} 460 -720 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -500 0 0 {name=M1 L=0.35 W=272 nf=48 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -530 0 1 {name=l5 lab=TAIL}
C {lab_pin.sym} 180 -500 0 0 {name=l6 lab=INP}
C {lab_pin.sym} 220 -500 0 1 {name=l7 lab=TAIL}
C {lab_pin.sym} 220 -470 0 1 {name=l8 lab=FN1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -500 0 0 {name=M2 L=0.35 W=272 nf=48 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -530 0 1 {name=l9 lab=TAIL}
C {lab_pin.sym} 580 -500 0 0 {name=l10 lab=INN}
C {lab_pin.sym} 620 -500 0 1 {name=l11 lab=TAIL}
C {lab_pin.sym} 620 -470 0 1 {name=l12 lab=FN2}
T {low-vt pair, standard vsg leaves no tail room at ss_cold
95 um2 a side for the offset, well on TAIL} 160 -460 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1000 -700 0 0 {name=M7 L=1 W=528 nf=66 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -730 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 980 -700 0 0 {name=l14 lab=VBP}
C {lab_pin.sym} 1020 -700 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 1020 -670 0 1 {name=l16 lab=FP1}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -700 0 0 {name=M8 L=1 W=528 nf=66 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -730 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 1380 -700 0 0 {name=l18 lab=VBP}
C {lab_pin.sym} 1420 -700 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 1420 -670 0 1 {name=l20 lab=FP2}
T {22 units of 24 um, 0.22 mA, I_B1 - I_D1
third of the old density, vdsat 0.14 V hot} 1440 -720 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -500 0 0 {name=M5 L=0.5 W=288 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -530 0 1 {name=l21 lab=FP1}
C {lab_pin.sym} 980 -500 0 0 {name=l22 lab=GP1}
C {lab_pin.sym} 1020 -500 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 1020 -470 0 1 {name=l24 lab=OUTN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -500 0 0 {name=M6 L=0.5 W=288 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -530 0 1 {name=l25 lab=FP2}
C {lab_pin.sym} 1380 -500 0 0 {name=l26 lab=GP2}
C {lab_pin.sym} 1420 -500 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 1420 -470 0 1 {name=l28 lab=OUTP}
T {low-vt, l 0.5 for less dibl at the 1.25 V end
vdsat 0.15 V at ff_hot, 0.18 V at that end, small gate for boost_p} 1440 -520 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1000 -300 0 0 {name=M3 L=0.3 W=48 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 1 {name=l29 lab=OUTN}
C {lab_pin.sym} 980 -300 0 0 {name=l30 lab=GN1}
C {lab_pin.sym} 1020 -300 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1020 -270 0 1 {name=l32 lab=FN1}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -300 0 0 {name=M4 L=0.3 W=48 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -330 0 1 {name=l33 lab=OUTP}
C {lab_pin.sym} 1380 -300 0 0 {name=l34 lab=GN2}
C {lab_pin.sym} 1420 -300 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 1420 -270 0 1 {name=l36 lab=FN2}
T {short, boosted, keeps the fold pole high
48 um, vdsat 0.13 V at ff_hot} 1440 -320 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1000 -100 0 0 {name=M9 L=1 W=120 nf=30 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 1 {name=l37 lab=FN1}
C {lab_pin.sym} 980 -100 0 0 {name=l38 lab=VBN}
C {lab_pin.sym} 1020 -100 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1020 -70 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -100 0 0 {name=M10 L=1 W=120 nf=30 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -130 0 1 {name=l41 lab=FN2}
C {lab_pin.sym} 1380 -100 0 0 {name=l42 lab=VBN}
C {lab_pin.sym} 1420 -100 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1420 -70 0 1 {name=l44 lab=VSS}
T {30 units fixed, I_B1 = 1.1 I_tail with XM11} 1440 -120 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=M11 L=1 W=40 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 70 0 1 {name=l45 lab=FN1}
C {lab_pin.sym} 980 100 0 0 {name=l46 lab=VCMFB}
C {lab_pin.sym} 1020 100 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1020 130 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 100 0 0 {name=M12 L=1 W=40 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 70 0 1 {name=l49 lab=FN2}
C {lab_pin.sym} 1380 100 0 0 {name=l50 lab=VCMFB}
C {lab_pin.sym} 1420 100 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 1420 130 0 1 {name=l52 lab=VSS}
T {10 units on the cmfb, a quarter of the sink} 1440 80 0 0 0.2 0.2 {}

C {capa.sym} 1800 -600 0 0 {name=CW1 value=20f lvs_ignore=open}
C {lab_pin.sym} 1800 -630 0 0 {name=l53 lab=OUTP}
C {lab_pin.sym} 1800 -570 0 0 {name=l54 lab=VSS}
C {capa.sym} 1900 -600 0 0 {name=CW2 value=20f lvs_ignore=open}
C {lab_pin.sym} 1900 -630 0 0 {name=l55 lab=OUTN}
C {lab_pin.sym} 1900 -570 0 0 {name=l56 lab=VSS}
C {capa.sym} 1800 -400 0 0 {name=CW3 value=10f lvs_ignore=open}
C {lab_pin.sym} 1800 -430 0 0 {name=l57 lab=FN1}
C {lab_pin.sym} 1800 -370 0 0 {name=l58 lab=VSS}
C {capa.sym} 1900 -400 0 0 {name=CW4 value=10f lvs_ignore=open}
C {lab_pin.sym} 1900 -430 0 0 {name=l59 lab=FN2}
C {lab_pin.sym} 1900 -370 0 0 {name=l60 lab=VSS}
C {capa.sym} 2000 -400 0 0 {name=CW5 value=10f lvs_ignore=open}
C {lab_pin.sym} 2000 -430 0 0 {name=l61 lab=FP1}
C {lab_pin.sym} 2000 -370 0 0 {name=l62 lab=VSS}
C {capa.sym} 2100 -400 0 0 {name=CW6 value=10f lvs_ignore=open}
C {lab_pin.sym} 2100 -430 0 0 {name=l63 lab=FP2}
C {lab_pin.sym} 2100 -370 0 0 {name=l64 lab=VSS}
C {capa.sym} 1800 -200 0 0 {name=CW7 value=10f lvs_ignore=open}
C {lab_pin.sym} 1800 -230 0 0 {name=l65 lab=GN1}
C {lab_pin.sym} 1800 -170 0 0 {name=l66 lab=VSS}
C {capa.sym} 1900 -200 0 0 {name=CW8 value=10f lvs_ignore=open}
C {lab_pin.sym} 1900 -230 0 0 {name=l67 lab=GN2}
C {lab_pin.sym} 1900 -170 0 0 {name=l68 lab=VSS}
C {capa.sym} 2000 -200 0 0 {name=CW9 value=10f lvs_ignore=open}
C {lab_pin.sym} 2000 -230 0 0 {name=l69 lab=GP1}
C {lab_pin.sym} 2000 -170 0 0 {name=l70 lab=VSS}
C {capa.sym} 2100 -200 0 0 {name=CW10 value=10f lvs_ignore=open}
C {lab_pin.sym} 2100 -230 0 0 {name=l71 lab=GP2}
C {lab_pin.sym} 2100 -170 0 0 {name=l72 lab=VSS}
C {capa.sym} 1800 0 0 0 {name=CW11 value=15f lvs_ignore=open}
C {lab_pin.sym} 1800 -30 0 0 {name=l73 lab=INP}
C {lab_pin.sym} 1800 30 0 0 {name=l74 lab=VSS}
C {capa.sym} 1900 0 0 0 {name=CW12 value=15f lvs_ignore=open}
C {lab_pin.sym} 1900 -30 0 0 {name=l75 lab=INN}
C {lab_pin.sym} 1900 30 0 0 {name=l76 lab=VSS}
T {wire estimates, absent from the lvs netlist} 1800 60 0 0 0.2 0.2 {}
