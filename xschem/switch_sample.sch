v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -120 -80 0 1 {name=p1 lab=VDD}
C {iopin.sym} -120 220 0 1 {name=p2 lab=VSS}
C {iopin.sym} -120 -320 0 1 {name=p3 lab=A}
C {iopin.sym} 920 -160 0 0 {name=p4 lab=B}
C {ipin.sym} -120 70 0 0 {name=p5 lab=CLK}

N -120 -80 240 -80 {}
N -120 220 240 220 {}

C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 0 0 1 {name=l1 lab=VDD}
T {pmos gate drive,
edges 90-190 ps on 60 fF} 40 26 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 140 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 140 0 1 {name=l2 lab=VSS}
T {half of m1 for equal edges} 40 166 0 0 0.2 0.2 {}
N 20 -80 20 -30 {}
N 20 30 20 70 {}
N 20 70 20 110 {}
N 20 170 20 220 {}
N -20 0 -20 70 {}
N -20 70 -20 140 {}
N -120 70 -20 70 {}

C {sky130_fd_pr/pfet_01v8.sym} 220 0 0 0 {name=M3 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 0 0 1 {name=l3 lab=VDD}
T {nmos gate drive,
one gate delay after m1} 260 26 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 140 0 0 {name=M4 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 140 0 1 {name=l4 lab=VSS}
T {half of m3 for equal edges} 260 166 0 0 0.2 0.2 {}
N 240 -80 240 -30 {}
N 240 30 240 70 {}
N 240 70 240 110 {}
N 240 170 240 220 {}
N 200 0 200 70 {}
N 200 70 200 140 {}
N 20 70 200 70 {}
C {lab_wire.sym} 110 70 0 0 {name=l5 lab=gate_p}
N 240 70 320 70 {}
C {lab_pin.sym} 320 70 0 1 {name=l6 lab=gate_n}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 -240 0 0 {name=M5 L=0.35 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 -240 0 0 {name=l7 lab=gate_p}
N 380 -240 400 -240 {}
C {lab_pin.sym} 440 -240 0 1 {name=l8 lab=VDD}
T {lvt threshold lowest at l=0.35,
sets 1.15 kohm worst
at ss_cold 1.65 V} 400 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -240 0 0 {name=M6 L=0.35 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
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
