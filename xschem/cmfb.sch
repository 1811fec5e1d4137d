v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -350 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -300 0 0 {name=p3 lab=OUTP}
C {ipin.sym} -200 -250 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -200 -200 0 0 {name=p5 lab=VCMO}
C {ipin.sym} -200 -150 0 0 {name=p6 lab=VBN}
C {opin.sym} -200 -100 0 0 {name=p7 lab=VCMFB}
C {ipin.sym} -200 -50 0 0 {name=p8 lab=P1}
C {ipin.sym} -200 0 0 0 {name=p9 lab=P2}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 -70 0 1 {name=l2 lab=p1_gate_p}
C {lab_pin.sym} -20 -100 0 0 {name=l3 lab=P1}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=VDD}
T {twice the nmos, drives four small gates} 60 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l5 lab=p1_gate_p}
C {lab_pin.sym} 20 130 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} -20 100 0 0 {name=l7 lab=P1}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=VSS}
T {minimum} 60 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=M3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -130 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 420 -70 0 1 {name=l10 lab=p1_gate_n}
C {lab_pin.sym} 380 -100 0 0 {name=l11 lab=p1_gate_p}
C {lab_pin.sym} 420 -100 0 1 {name=l12 lab=VDD}
T {twice the nmos, drives four small gates} 460 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l13 lab=p1_gate_n}
C {lab_pin.sym} 420 130 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 380 100 0 0 {name=l15 lab=p1_gate_p}
C {lab_pin.sym} 420 100 0 1 {name=l16 lab=VSS}
T {minimum} 460 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -100 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -130 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 820 -70 0 1 {name=l18 lab=p2_gate_p}
C {lab_pin.sym} 780 -100 0 0 {name=l19 lab=P2}
C {lab_pin.sym} 820 -100 0 1 {name=l20 lab=VDD}
T {twice the nmos, drives four small gates} 860 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 70 0 1 {name=l21 lab=p2_gate_p}
C {lab_pin.sym} 820 130 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 780 100 0 0 {name=l23 lab=P2}
C {lab_pin.sym} 820 100 0 1 {name=l24 lab=VSS}
T {minimum} 860 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -100 0 0 {name=M7 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 1220 -70 0 1 {name=l26 lab=p2_gate_n}
C {lab_pin.sym} 1180 -100 0 0 {name=l27 lab=p2_gate_p}
C {lab_pin.sym} 1220 -100 0 1 {name=l28 lab=VDD}
T {twice the nmos, drives four small gates} 1260 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 70 0 1 {name=l29 lab=p2_gate_n}
C {lab_pin.sym} 1220 130 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 1180 100 0 0 {name=l31 lab=p2_gate_p}
C {lab_pin.sym} 1220 100 0 1 {name=l32 lab=VSS}
T {minimum} 1260 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 400 0 0 {name=M9 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l33 lab=OUTP}
C {lab_pin.sym} 20 430 0 1 {name=l34 lab=refresh_p_out}
C {lab_pin.sym} -20 400 0 0 {name=l35 lab=p1_gate_p}
C {lab_pin.sym} 20 400 0 1 {name=l36 lab=VDD}
T {passes the shorted outputs near 0.85 V} 60 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=M10 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l37 lab=OUTP}
C {lab_pin.sym} 20 630 0 1 {name=l38 lab=refresh_p_out}
C {lab_pin.sym} -20 600 0 0 {name=l39 lab=p1_gate_n}
C {lab_pin.sym} 20 600 0 1 {name=l40 lab=VSS}
T {matches the pmos, injections partly cancel} 60 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 400 0 0 {name=M11 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l41 lab=refresh_p_sense}
C {lab_pin.sym} 420 430 0 1 {name=l42 lab=VCMFB}
C {lab_pin.sym} 380 400 0 0 {name=l43 lab=p1_gate_p}
C {lab_pin.sym} 420 400 0 1 {name=l44 lab=VDD}
T {vcmfb side, about 0.7 V} 460 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 600 0 0 {name=M12 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l45 lab=refresh_p_sense}
C {lab_pin.sym} 420 630 0 1 {name=l46 lab=VCMFB}
C {lab_pin.sym} 380 600 0 0 {name=l47 lab=p1_gate_n}
C {lab_pin.sym} 420 600 0 1 {name=l48 lab=VSS}
T {does most of the work near 0.7 V, 20 kohm worst} 460 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 400 0 0 {name=M13 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l49 lab=VCMO}
C {lab_pin.sym} 820 430 0 1 {name=l50 lab=refresh_p_out}
C {lab_pin.sym} 780 400 0 0 {name=l51 lab=p2_gate_p}
C {lab_pin.sym} 820 400 0 1 {name=l52 lab=VDD}
T {0.85 V, pmos carries it at ss_cold} 860 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 600 0 0 {name=M14 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l53 lab=VCMO}
C {lab_pin.sym} 820 630 0 1 {name=l54 lab=refresh_p_out}
C {lab_pin.sym} 780 600 0 0 {name=l55 lab=p2_gate_n}
C {lab_pin.sym} 820 600 0 1 {name=l56 lab=VSS}
T {matches the pmos, injections partly cancel} 860 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 400 0 0 {name=M15 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l57 lab=refresh_p_sense}
C {lab_pin.sym} 1220 430 0 1 {name=l58 lab=VBN}
C {lab_pin.sym} 1180 400 0 0 {name=l59 lab=p2_gate_p}
C {lab_pin.sym} 1220 400 0 1 {name=l60 lab=VDD}
T {vbn side, about 0.7 V} 1260 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 600 0 0 {name=M16 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l61 lab=refresh_p_sense}
C {lab_pin.sym} 1220 630 0 1 {name=l62 lab=VBN}
C {lab_pin.sym} 1180 600 0 0 {name=l63 lab=p2_gate_n}
C {lab_pin.sym} 1220 600 0 1 {name=l64 lab=VSS}
T {does most of the work near 0.7 V, 20 kohm worst} 1260 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 400 0 0 {name=M17 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 370 0 1 {name=l65 lab=OUTN}
C {lab_pin.sym} 1620 430 0 1 {name=l66 lab=refresh_n_out}
C {lab_pin.sym} 1580 400 0 0 {name=l67 lab=p1_gate_p}
C {lab_pin.sym} 1620 400 0 1 {name=l68 lab=VDD}
T {passes the shorted outputs near 0.85 V} 1660 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 600 0 0 {name=M18 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l69 lab=OUTN}
C {lab_pin.sym} 1620 630 0 1 {name=l70 lab=refresh_n_out}
C {lab_pin.sym} 1580 600 0 0 {name=l71 lab=p1_gate_n}
C {lab_pin.sym} 1620 600 0 1 {name=l72 lab=VSS}
T {matches the pmos, injections partly cancel} 1660 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 400 0 0 {name=M19 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 370 0 1 {name=l73 lab=refresh_n_sense}
C {lab_pin.sym} 2020 430 0 1 {name=l74 lab=VCMFB}
C {lab_pin.sym} 1980 400 0 0 {name=l75 lab=p1_gate_p}
C {lab_pin.sym} 2020 400 0 1 {name=l76 lab=VDD}
T {vcmfb side, about 0.7 V} 2060 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 600 0 0 {name=M20 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l77 lab=refresh_n_sense}
C {lab_pin.sym} 2020 630 0 1 {name=l78 lab=VCMFB}
C {lab_pin.sym} 1980 600 0 0 {name=l79 lab=p1_gate_n}
C {lab_pin.sym} 2020 600 0 1 {name=l80 lab=VSS}
T {does most of the work near 0.7 V, 20 kohm worst} 2060 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 400 0 0 {name=M21 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 370 0 1 {name=l81 lab=VCMO}
C {lab_pin.sym} 2420 430 0 1 {name=l82 lab=refresh_n_out}
C {lab_pin.sym} 2380 400 0 0 {name=l83 lab=p2_gate_p}
C {lab_pin.sym} 2420 400 0 1 {name=l84 lab=VDD}
T {0.85 V, pmos carries it at ss_cold} 2460 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 600 0 0 {name=M22 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 570 0 1 {name=l85 lab=VCMO}
C {lab_pin.sym} 2420 630 0 1 {name=l86 lab=refresh_n_out}
C {lab_pin.sym} 2380 600 0 0 {name=l87 lab=p2_gate_n}
C {lab_pin.sym} 2420 600 0 1 {name=l88 lab=VSS}
T {matches the pmos, injections partly cancel} 2460 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 400 0 0 {name=M23 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 370 0 1 {name=l89 lab=refresh_n_sense}
C {lab_pin.sym} 2820 430 0 1 {name=l90 lab=VBN}
C {lab_pin.sym} 2780 400 0 0 {name=l91 lab=p2_gate_p}
C {lab_pin.sym} 2820 400 0 1 {name=l92 lab=VDD}
T {vbn side, about 0.7 V} 2860 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 600 0 0 {name=M24 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 570 0 1 {name=l93 lab=refresh_n_sense}
C {lab_pin.sym} 2820 630 0 1 {name=l94 lab=VBN}
C {lab_pin.sym} 2780 600 0 0 {name=l95 lab=p2_gate_n}
C {lab_pin.sym} 2820 600 0 1 {name=l96 lab=VSS}
T {does most of the work near 0.7 V, 20 kohm worst} 2860 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 900 0 0 {name=C1 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 870 0 0 {name=l97 lab=VCMFB}
C {lab_pin.sym} 0 930 0 0 {name=l98 lab=OUTP}
T {150 fF sense, divides onto the 0.4 pF sink gates at 0.43} 40 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 900 0 0 {name=C2 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 870 0 0 {name=l99 lab=VCMFB}
C {lab_pin.sym} 400 930 0 0 {name=l100 lab=OUTN}
T {150 fF sense, divides onto the 0.4 pF sink gates at 0.43} 440 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 900 0 0 {name=C3 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 870 0 0 {name=l101 lab=refresh_p_sense}
C {lab_pin.sym} 800 930 0 0 {name=l102 lab=refresh_p_out}
T {300 fF refresh, twice c1, a third of the error left a cycle} 840 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 900 0 0 {name=C4 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 870 0 0 {name=l103 lab=refresh_n_sense}
C {lab_pin.sym} 1200 930 0 0 {name=l104 lab=refresh_n_out}
T {300 fF refresh, twice c1, a third of the error left a cycle} 1240 890 0 0 0.2 0.2 {}
