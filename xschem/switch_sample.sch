v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -150 0 0 {name=p2 lab=VSS}
C {iopin.sym} -200 -100 0 0 {name=p3 lab=A}
C {iopin.sym} -200 -50 0 0 {name=p4 lab=B}
C {ipin.sym} -200 0 0 0 {name=p5 lab=CLK}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 -70 0 1 {name=l2 lab=gate_p}
C {lab_pin.sym} -20 -100 0 0 {name=l3 lab=CLK}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=VDD}
T {pmos gate drive, edges 90-190 ps on 60 fF} 60 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l5 lab=gate_p}
C {lab_pin.sym} 20 130 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} -20 100 0 0 {name=l7 lab=CLK}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=VSS}
T {half of m1 for equal edges} 60 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -100 0 0 {name=M3 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -130 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 520 -70 0 1 {name=l10 lab=gate_n}
C {lab_pin.sym} 480 -100 0 0 {name=l11 lab=gate_p}
C {lab_pin.sym} 520 -100 0 1 {name=l12 lab=VDD}
T {nmos gate drive, one gate delay after m1} 560 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 100 0 0 {name=M4 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 70 0 1 {name=l13 lab=gate_n}
C {lab_pin.sym} 520 130 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 480 100 0 0 {name=l15 lab=gate_p}
C {lab_pin.sym} 520 100 0 1 {name=l16 lab=VSS}
T {half of m3 for equal edges} 560 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -100 0 0 {name=M5 L=0.35 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 1 {name=l17 lab=A}
C {lab_pin.sym} 1020 -70 0 1 {name=l18 lab=B}
C {lab_pin.sym} 980 -100 0 0 {name=l19 lab=gate_p}
C {lab_pin.sym} 1020 -100 0 1 {name=l20 lab=VDD}
T {lvt threshold lowest at l=0.35, sets 1.15 kohm worst at ss_cold 1.65 V} 1060 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 100 0 0 {name=M6 L=0.35 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 70 0 1 {name=l21 lab=A}
C {lab_pin.sym} 1020 130 0 1 {name=l22 lab=B}
C {lab_pin.sym} 980 100 0 0 {name=l23 lab=gate_n}
C {lab_pin.sym} 1020 100 0 1 {name=l24 lab=VSS}
T {l=0.35 gives the least resistance per width at ss_cold, carries the low levels} 1060 90 0 0 0.2 0.2 {}
