v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -900 -600 0 1 {name=p1 lab=VDD}
C {iopin.sym} -900 120 0 1 {name=p2 lab=VSS}
C {ipin.sym} -900 -760 0 0 {name=p3 lab=INP}
C {ipin.sym} 900 -760 0 1 {name=p4 lab=INN}
C {opin.sym} 900 -220 0 0 {name=p5 lab=OUTP}
C {opin.sym} -900 -220 0 1 {name=p6 lab=OUTN}
C {ipin.sym} -900 -680 0 0 {name=p7 lab=VBN}
C {ipin.sym} -900 -720 0 0 {name=p8 lab=VBP}
C {ipin.sym} -900 -640 0 0 {name=p9 lab=VCMFB}
C {ipin.sym} -900 -140 0 0 {name=p10 lab=GN1}
C {ipin.sym} 900 -140 0 1 {name=p11 lab=GN2}
C {ipin.sym} -900 -300 0 0 {name=p12 lab=GP1}
C {ipin.sym} 900 -300 0 1 {name=p13 lab=GP2}
C {opin.sym} -900 -60 0 1 {name=p14 lab=FN1}
C {opin.sym} 900 -60 0 0 {name=p15 lab=FN2}
C {opin.sym} -900 -390 0 1 {name=p16 lab=FP1}
C {opin.sym} 900 -390 0 0 {name=p17 lab=FP2}
C {ipin.sym} -900 -560 0 0 {name=p18 lab=VNW}
C {ipin.sym} -900 -800 0 0 {name=p19 lab=VBS}
T {INP side folds into OUTN} -220 -760 0 0 0.3 0.3 {}

N -900 -600 480 -600 {}
N -900 120 480 120 {}

C {sky130_fd_pr/pfet_01v8.sym} -20 -520 0 0 {name=MT L=1 W=864 nf=108 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -40 -520 0 0 {name=l1 lab=VBP}
C {lab_pin.sym} 0 -520 0 1 {name=l2 lab=VDD}
T {tail, 36 PMOS units of 24 um,
0.36 mA} 100 -550 0 0 0.2 0.2 {}
N 0 -600 0 -550 {}
N 0 -490 0 -440 {}
N -100 -440 0 -440 {}
N 0 -440 100 -440 {}
C {lab_wire.sym} 60 -440 0 1 {name=l3 lab=TAIL}

C {sky130_fd_pr/pfet_01v8_lvt.sym} -120 -380 0 0 {name=M1 L=0.35 W=272 nf=48 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -140 -380 0 0 {name=l4 lab=INP}
C {lab_pin.sym} -100 -380 0 1 {name=l5 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 -380 0 1 {name=M2 L=0.35 W=272 nf=48 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 140 -380 0 1 {name=l6 lab=INN}
C {lab_pin.sym} 100 -380 0 0 {name=l7 lab=TAIL}
T {low-vt pair, standard vsg leaves
no tail room at ss_cold,
95 um2 a side for the offset,
well on TAIL} -420 -450 0 0 0.2 0.2 {}
N -100 -440 -100 -410 {}
N 100 -440 100 -410 {}

C {sky130_fd_pr/pfet_01v8.sym} -500 -480 0 0 {name=M7 L=1 W=864 nf=72 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -520 -480 0 0 {name=l8 lab=VBS}
C {lab_pin.sym} -480 -480 0 1 {name=l9 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 500 -480 0 1 {name=M8 L=1 W=864 nf=72 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -480 0 1 {name=l10 lab=VBS}
C {lab_pin.sym} 480 -480 0 0 {name=l11 lab=VDD}
T {72 fingers of 12 um, 0.22 mA,
I_B1 - I_D1, 0.25 ua/um on their own
gate line, vdsat 0.11 V hot} -880 -470 0 0 0.2 0.2 {}
N -480 -600 -480 -510 {}
N 480 -600 480 -510 {}
N -480 -450 -480 -390 {}
N -480 -390 -480 -330 {}
N -900 -390 -480 -390 {}
N 480 -450 480 -390 {}
N 480 -390 480 -330 {}
N 480 -390 900 -390 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} -500 -300 0 0 {name=M5 L=0.5 W=576 nf=48 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -480 -300 0 1 {name=l12 lab=VNW}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -300 0 1 {name=M6 L=0.5 W=576 nf=48 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 -300 0 0 {name=l13 lab=VNW}
T {low-vt, l 0.5 for less dibl at the 1.25 V end,
0.38 ua/um, vdsat 0.14 V at ff_hot,
70 mV margin there at 1.65 V} -880 -290 0 0 0.2 0.2 {}
N -900 -300 -520 -300 {}
N 520 -300 900 -300 {}
N -480 -270 -480 -220 {}
N -480 -220 -480 -170 {}
N -900 -220 -480 -220 {}
N 480 -270 480 -220 {}
N 480 -220 480 -170 {}
N 480 -220 900 -220 {}

C {sky130_fd_pr/nfet_01v8.sym} -500 -140 0 0 {name=M3 L=0.3 W=48 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 -140 0 1 {name=l14 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 -140 0 1 {name=M4 L=0.3 W=48 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 -140 0 0 {name=l15 lab=VSS}
T {short, boosted, keeps the fold pole high,
48 um, vdsat 0.13 V at ff_hot} -880 -130 0 0 0.2 0.2 {}
N -900 -140 -520 -140 {}
N 520 -140 900 -140 {}
N -480 -110 -480 -60 {}
N -480 -60 -480 -10 {}
N -900 -60 -480 -60 {}
N -480 -60 -280 -60 {}
N -280 -60 -100 -60 {}
N -280 -60 -280 -10 {}
N -100 -350 -100 -60 {}
N 480 -110 480 -60 {}
N 480 -60 480 -10 {}
N 480 -60 900 -60 {}
N 280 -60 480 -60 {}
N 100 -60 280 -60 {}
N 280 -60 280 -10 {}
N 100 -350 100 -60 {}

C {sky130_fd_pr/nfet_01v8.sym} -500 20 0 0 {name=M9 L=1 W=120 nf=30 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -520 20 0 0 {name=l16 lab=VBN}
C {lab_pin.sym} -480 20 0 1 {name=l17 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 20 0 1 {name=M10 L=1 W=120 nf=30 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 20 0 1 {name=l18 lab=VBN}
C {lab_pin.sym} 480 20 0 0 {name=l19 lab=VSS}
T {30 units fixed,
I_B1 = 1.1 I_tail with XM11} -880 30 0 0 0.2 0.2 {}
N -480 50 -480 120 {}
N 480 50 480 120 {}

C {sky130_fd_pr/nfet_01v8.sym} -300 20 0 0 {name=M11 L=1 W=40 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 20 0 0 {name=l20 lab=VCMFB}
C {lab_pin.sym} -280 20 0 1 {name=l21 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 20 0 1 {name=M12 L=1 W=40 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 20 0 1 {name=l22 lab=VCMFB}
C {lab_pin.sym} 280 20 0 0 {name=l23 lab=VSS}
T {10 units on the cmfb,
a quarter of the sink} -260 62 0 0 0.2 0.2 {}
N -280 50 -280 120 {}
N 280 50 280 120 {}

C {capa.sym} -550 240 0 0 {name=CW1 value=20f lvs_ignore=open}
C {lab_pin.sym} -550 210 0 0 {name=l24 lab=OUTP}
C {capa.sym} -450 240 0 0 {name=CW2 value=20f lvs_ignore=open}
C {lab_pin.sym} -450 210 0 0 {name=l25 lab=OUTN}
C {capa.sym} -350 240 0 0 {name=CW3 value=10f lvs_ignore=open}
C {lab_pin.sym} -350 210 0 0 {name=l26 lab=FN1}
C {capa.sym} -250 240 0 0 {name=CW4 value=10f lvs_ignore=open}
C {lab_pin.sym} -250 210 0 0 {name=l27 lab=FN2}
C {capa.sym} -150 240 0 0 {name=CW5 value=10f lvs_ignore=open}
C {lab_pin.sym} -150 210 0 0 {name=l28 lab=FP1}
C {capa.sym} -50 240 0 0 {name=CW6 value=10f lvs_ignore=open}
C {lab_pin.sym} -50 210 0 0 {name=l29 lab=FP2}
C {capa.sym} 50 240 0 0 {name=CW7 value=10f lvs_ignore=open}
C {lab_pin.sym} 50 210 0 0 {name=l30 lab=GN1}
C {capa.sym} 150 240 0 0 {name=CW8 value=10f lvs_ignore=open}
C {lab_pin.sym} 150 210 0 0 {name=l31 lab=GN2}
C {capa.sym} 250 240 0 0 {name=CW9 value=10f lvs_ignore=open}
C {lab_pin.sym} 250 210 0 0 {name=l32 lab=GP1}
C {capa.sym} 350 240 0 0 {name=CW10 value=10f lvs_ignore=open}
C {lab_pin.sym} 350 210 0 0 {name=l33 lab=GP2}
C {capa.sym} 450 240 0 0 {name=CW11 value=15f lvs_ignore=open}
C {lab_pin.sym} 450 210 0 0 {name=l34 lab=INP}
C {capa.sym} 550 240 0 0 {name=CW12 value=15f lvs_ignore=open}
C {lab_pin.sym} 550 210 0 0 {name=l35 lab=INN}
N -650 120 -650 300 {}
N -650 300 550 300 {}
N -550 270 -550 300 {}
N -450 270 -450 300 {}
N -350 270 -350 300 {}
N -250 270 -250 300 {}
N -150 270 -150 300 {}
N -50 270 -50 300 {}
N 50 270 50 300 {}
N 150 270 150 300 {}
N 250 270 250 300 {}
N 350 270 350 300 {}
N 450 270 450 300 {}
N 550 270 550 300 {}
T {wire estimates, absent from the lvs netlist} -650 320 0 0 0.2 0.2 {}
