v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -120 -80 0 1 {name=p1 lab=VDD}
C {iopin.sym} -120 220 0 1 {name=p2 lab=VSS}
C {iopin.sym} -120 -200 0 1 {name=p3 lab=VNW}
C {iopin.sym} -120 -320 0 1 {name=p4 lab=A}
C {iopin.sym} 920 -160 0 0 {name=p5 lab=B}
C {ipin.sym} -120 70 0 0 {name=p6 lab=CLK}

N -120 -80 1120 -80 {}
N -120 220 1240 220 {}

C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=9 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -50 0 1 {name=l18 lab=reservoir_p}
C {lab_pin.sym} 20 0 0 1 {name=l1 lab=reservoir_p}
T {pmos gate drive from its
own reservoir, well on it} 40 26 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 140 0 0 {name=M2 L=0.15 W=4.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 140 0 1 {name=l2 lab=VSS}
T {half of m1 for equal edges} 40 166 0 0 0.2 0.2 {}
N 20 -50 20 -30 {}
N 20 30 20 70 {}
N 20 70 20 110 {}
N 20 170 20 220 {}
N -20 0 -20 70 {}
N -20 70 -20 140 {}
N -120 70 -20 70 {}

C {sky130_fd_pr/pfet_01v8.sym} 220 0 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 0 0 1 {name=l3 lab=VDD}
T {hold high while on} 260 26 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 140 0 0 {name=M8 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 140 0 1 {name=l4 lab=VSS}
N 240 -80 240 -30 {}
N 240 30 240 70 {}
N 240 70 240 110 {}
N 240 170 240 220 {}
N 200 0 200 70 {}
N 200 70 200 140 {}
N 20 70 200 70 {}
C {lab_wire.sym} 110 70 0 0 {name=l5 lab=gate_p}
N 240 70 400 70 {}
N 400 0 400 70 {}
N 400 0 420 0 {}
C {lab_wire.sym} 320 70 0 0 {name=l11 lab=hold_n}

C {sky130_fd_pr/pfet_01v8.sym} 440 0 0 0 {name=M9 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 0 0 1 {name=l12 lab=VDD}
T {refills reservoir_n
while the phase is off} 480 -56 0 0 0.2 0.2 {}
N 460 -80 460 -30 {}
N 460 30 460 140 {}
N 460 140 540 140 {}
C {lab_wire.sym} 500 140 0 0 {name=l13 lab=reservoir_n}

C {sky130_fd_pr/nfet_01v8.sym} 560 140 0 0 {name=M10 L=4 W=120 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {reservoir_n, 4 pf mos cap,
m6 gate 20-25 mv under vdd} 480 180 0 0 0.2 0.2 {}
N 580 110 580 140 {}
N 580 140 580 170 {}
N 580 170 580 220 {}

C {sky130_fd_pr/pfet_01v8.sym} 660 0 0 0 {name=M3 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 -50 0 1 {name=l14 lab=reservoir_n}
C {lab_pin.sym} 680 0 0 1 {name=l15 lab=reservoir_n}
T {nmos gate drive from the
reservoir, own well on it} 700 26 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 140 0 0 {name=M4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 140 0 1 {name=l16 lab=VSS}
T {half of m3 for equal edges} 700 166 0 0 0.2 0.2 {}
N 680 -50 680 -30 {}
N 680 30 680 70 {}
N 680 70 680 110 {}
N 680 170 680 220 {}
C {lab_pin.sym} 600 70 0 0 {name=l17 lab=gate_p}
N 600 70 640 70 {}
N 640 0 640 70 {}
N 640 70 640 140 {}
N 680 70 760 70 {}
C {lab_pin.sym} 760 70 0 1 {name=l6 lab=gate_n}

C {sky130_fd_pr/pfet_01v8.sym} 880 0 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 0 0 1 {name=l19 lab=VDD}
T {hold high while off} 920 26 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 140 0 0 {name=M12 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 140 0 1 {name=l20 lab=VSS}
N 900 -80 900 -30 {}
N 900 30 900 70 {}
N 900 70 900 110 {}
N 900 170 900 220 {}
C {lab_pin.sym} 820 70 0 0 {name=l21 lab=CLK}
N 820 70 860 70 {}
N 860 0 860 70 {}
N 860 70 860 140 {}
N 900 70 1060 70 {}
N 1060 0 1060 70 {}
N 1060 0 1080 0 {}
C {lab_wire.sym} 980 70 0 0 {name=l22 lab=hold_p}

C {sky130_fd_pr/pfet_01v8.sym} 1100 0 0 0 {name=M13 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 0 0 1 {name=l23 lab=VDD}
T {refills reservoir_p
while the phase is on} 1140 -56 0 0 0.2 0.2 {}
N 1120 -80 1120 -30 {}
N 1120 30 1120 140 {}
N 1120 140 1200 140 {}
C {lab_wire.sym} 1160 140 0 0 {name=l24 lab=reservoir_p}

C {sky130_fd_pr/nfet_01v8.sym} 1220 140 0 0 {name=M14 L=4 W=96 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {reservoir_p, 3.2 pf mos cap,
m5 off at 50-60 mv under vdd} 1140 180 0 0 0.2 0.2 {}
N 1240 110 1240 140 {}
N 1240 140 1240 170 {}
N 1240 170 1240 220 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 -240 0 0 {name=M5 L=0.35 W=120 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 -240 0 0 {name=l7 lab=gate_p}
N 380 -240 400 -240 {}
C {lab_pin.sym} 440 -240 0 1 {name=l8 lab=VNW}
T {lvt threshold lowest at l=0.35,
wide for the mid levels,
where m6 loses to its droop} 400 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -240 0 0 {name=M6 L=0.35 W=24 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 -240 0 0 {name=l9 lab=gate_n}
N 660 -240 680 -240 {}
C {lab_pin.sym} 720 -240 0 1 {name=l10 lab=VSS}
T {l=0.35 gives the least resistance
per width at ss_cold,
carries the low levels} 680 -140 0 0 0.2 0.2 {}
N -120 -320 440 -320 {}
N 440 -320 720 -320 {}
N 440 -320 440 -270 {}
N 720 -320 720 -270 {}
N 440 -210 440 -160 {}
N 440 -160 720 -160 {}
N 720 -210 720 -160 {}
N 720 -160 920 -160 {}
