v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1000 520 0 1 {name=p1 lab=VDD}
C {iopin.sym} -1000 780 0 1 {name=p2 lab=VSS}
C {ipin.sym} -1000 50 0 0 {name=p3 lab=OUTP}
C {ipin.sym} 1000 50 0 1 {name=p4 lab=OUTN}
C {ipin.sym} -1000 290 0 0 {name=p5 lab=VCMO}
C {ipin.sym} -1000 420 0 0 {name=p6 lab=VBN}
C {opin.sym} 60 -260 0 0 {name=p7 lab=VCMFB}
C {ipin.sym} -1000 650 0 0 {name=p8 lab=P1}
C {ipin.sym} 1000 650 0 1 {name=p9 lab=P2}

C {sky130_fd_pr/cap_mim_m3_1.sym} -400 -200 1 0 {name=C1 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -200 3 0 {name=C2 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
T {150 fF sense, divides onto the
0.4 pF sink gates at 0.43} -520 -290 0 0 0.2 0.2 {}
N -1000 50 -900 50 {}
N -900 50 -790 50 {}
N -900 50 -900 -200 {}
N -900 -200 -430 -200 {}
N -370 -200 0 -200 {}
N 0 -200 370 -200 {}
N 0 -260 0 -200 {}
N 0 -260 60 -260 {}
N 0 -200 0 50 {}
N 430 -200 900 -200 {}
N 900 -200 900 50 {}
N 790 50 900 50 {}
N 900 50 1000 50 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} -760 0 3 1 {name=M9 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -760 20 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -760 -40 0 0 {name=l2 lab=p1_gate_p}
N -760 -20 -760 -40 {}
T {passes the shorted outputs near 0.85 V} -900 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -760 100 3 0 {name=M10 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -760 80 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} -760 140 0 0 {name=l4 lab=p1_gate_n}
N -760 120 -760 140 {}
T {matches the pmos,
injections partly cancel} -900 160 0 0 0.2 0.2 {}
N -790 20 -790 50 {}
N -790 50 -790 80 {}
N -730 20 -730 50 {}
N -730 50 -730 80 {}
N -730 50 -610 50 {}
N -610 50 -590 50 {}
C {lab_wire.sym} -670 50 0 1 {name=l5 lab=refresh_p_out}

C {sky130_fd_pr/cap_mim_m3_1.sym} -560 50 1 0 {name=C3 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
T {300 fF refresh, twice c1,
a third of the error left a cycle} -620 -70 0 0 0.2 0.2 {}
N -530 50 -430 50 {}
N -430 50 -330 50 {}
C {lab_wire.sym} -480 50 0 1 {name=l6 lab=refresh_p_sense}

C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 0 3 1 {name=M11 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -300 20 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} -300 -40 0 0 {name=l8 lab=p1_gate_p}
N -300 -20 -300 -40 {}
T {vcmfb side, about 0.7 V} -320 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 100 3 0 {name=M12 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -300 80 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} -300 140 0 0 {name=l10 lab=p1_gate_n}
N -300 120 -300 140 {}
T {does most of the work
near 0.7 V, 20 kohm worst} -280 150 0 0 0.2 0.2 {}
N -330 20 -330 50 {}
N -330 50 -330 80 {}
N -270 20 -270 50 {}
N -270 50 -270 80 {}
N -270 50 0 50 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} -640 240 3 1 {name=M13 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -640 260 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} -640 200 0 0 {name=l12 lab=p2_gate_p}
N -640 220 -640 200 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -640 340 3 0 {name=M14 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -640 320 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} -640 380 0 0 {name=l14 lab=p2_gate_n}
N -640 360 -640 380 {}
N -670 260 -670 290 {}
N -670 290 -670 320 {}
N -1000 290 -670 290 {}
N -610 50 -610 260 {}
N -610 260 -610 320 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} -400 240 3 1 {name=M15 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -400 260 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} -400 200 0 0 {name=l16 lab=p2_gate_p}
N -400 220 -400 200 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -400 340 3 0 {name=M16 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -400 320 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} -400 380 0 0 {name=l18 lab=p2_gate_n}
N -400 360 -400 380 {}
N -430 50 -430 260 {}
N -430 260 -430 320 {}
N -370 260 -370 290 {}
N -370 290 -370 320 {}
N -370 290 0 290 {}
N 0 290 370 290 {}
N -1000 420 0 420 {}
N 0 290 0 420 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 0 1 0 {name=M17 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 760 20 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 760 -40 0 1 {name=l20 lab=p1_gate_p}
N 760 -20 760 -40 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 760 100 1 1 {name=M18 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 760 80 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 760 140 0 1 {name=l22 lab=p1_gate_n}
N 760 120 760 140 {}
N 790 20 790 50 {}
N 790 50 790 80 {}
N 730 20 730 50 {}
N 730 50 730 80 {}
N 610 50 730 50 {}
N 590 50 610 50 {}
C {lab_wire.sym} 670 50 0 0 {name=l23 lab=refresh_n_out}

C {sky130_fd_pr/cap_mim_m3_1.sym} 560 50 3 0 {name=C4 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
N 430 50 530 50 {}
N 330 50 430 50 {}
C {lab_wire.sym} 480 50 0 0 {name=l24 lab=refresh_n_sense}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 1 0 {name=M19 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 300 20 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 300 -40 0 1 {name=l26 lab=p1_gate_p}
N 300 -20 300 -40 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 100 1 1 {name=M20 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 300 80 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 300 140 0 1 {name=l28 lab=p1_gate_n}
N 300 120 300 140 {}
N 330 20 330 50 {}
N 330 50 330 80 {}
N 270 20 270 50 {}
N 270 50 270 80 {}
N 0 50 270 50 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 240 1 0 {name=M21 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 640 260 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 640 200 0 1 {name=l30 lab=p2_gate_p}
N 640 220 640 200 {}
T {0.85 V, pmos carries it at ss_cold} 560 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 340 1 1 {name=M22 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 640 320 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 640 380 0 1 {name=l32 lab=p2_gate_n}
N 640 360 640 380 {}
T {matches the pmos,
injections partly cancel} 700 390 0 0 0.2 0.2 {}
N 670 260 670 290 {}
N 670 290 670 320 {}
N 670 290 780 290 {}
C {lab_pin.sym} 780 290 0 1 {name=l33 lab=VCMO}
N 610 50 610 260 {}
N 610 260 610 320 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 240 1 0 {name=M23 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 400 260 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 400 200 0 1 {name=l35 lab=p2_gate_p}
N 400 220 400 200 {}
T {vbn side, about 0.7 V} 320 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 340 1 1 {name=M24 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 400 320 0 1 {name=l36 lab=VSS}
C {lab_pin.sym} 400 380 0 1 {name=l37 lab=p2_gate_n}
N 400 360 400 380 {}
T {does most of the work
near 0.7 V, 20 kohm worst} 420 390 0 0 0.2 0.2 {}
N 430 50 430 260 {}
N 430 260 430 320 {}
N 370 260 370 290 {}
N 370 290 370 320 {}

N -1000 520 700 520 {}
N -1000 780 700 780 {}

C {sky130_fd_pr/pfet_01v8.sym} -720 600 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -700 600 0 1 {name=l38 lab=VDD}
T {twice the nmos,
drives four small gates} -680 626 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -720 700 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -700 700 0 1 {name=l39 lab=VSS}
T {minimum} -680 726 0 0 0.2 0.2 {}
N -700 520 -700 570 {}
N -700 630 -700 650 {}
N -700 650 -700 670 {}
N -700 730 -700 780 {}
N -740 600 -740 650 {}
N -740 650 -740 700 {}
N -1000 650 -740 650 {}

C {sky130_fd_pr/pfet_01v8.sym} -420 600 0 0 {name=M3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -400 600 0 1 {name=l40 lab=VDD}
T {twice the nmos,
drives four small gates} -380 626 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -420 700 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -400 700 0 1 {name=l41 lab=VSS}
T {minimum} -380 726 0 0 0.2 0.2 {}
N -400 520 -400 570 {}
N -400 630 -400 650 {}
N -400 650 -400 670 {}
N -400 730 -400 780 {}
N -440 600 -440 650 {}
N -440 650 -440 700 {}
N -700 650 -440 650 {}
C {lab_wire.sym} -560 650 0 1 {name=l42 lab=p1_gate_p}
N -400 650 -300 650 {}
C {lab_pin.sym} -300 650 0 1 {name=l43 lab=p1_gate_n}

C {sky130_fd_pr/pfet_01v8.sym} 720 600 0 1 {name=M5 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 600 0 0 {name=l44 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 720 700 0 1 {name=M6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 700 0 0 {name=l45 lab=VSS}
N 700 520 700 570 {}
N 700 630 700 650 {}
N 700 650 700 670 {}
N 700 730 700 780 {}
N 740 600 740 650 {}
N 740 650 740 700 {}
N 740 650 1000 650 {}

C {sky130_fd_pr/pfet_01v8.sym} 420 600 0 1 {name=M7 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 600 0 0 {name=l46 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 420 700 0 1 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 700 0 0 {name=l47 lab=VSS}
N 400 520 400 570 {}
N 400 630 400 650 {}
N 400 650 400 670 {}
N 400 730 400 780 {}
N 440 600 440 650 {}
N 440 650 440 700 {}
N 440 650 700 650 {}
C {lab_wire.sym} 560 650 0 0 {name=l48 lab=p2_gate_p}
N 300 650 400 650 {}
C {lab_pin.sym} 300 650 0 0 {name=l49 lab=p2_gate_n}
