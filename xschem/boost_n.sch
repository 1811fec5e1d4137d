v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -500 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -440 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -380 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 -320 0 0 {name=p4 lab=INN}
C {opin.sym} -200 -260 0 0 {name=p5 lab=OUTP}
C {opin.sym} -200 -200 0 0 {name=p6 lab=OUTN}
C {ipin.sym} -400 -140 0 0 {name=p7 lab=VCM}
C {ipin.sym} -400 -80 0 0 {name=p8 lab=VBN}
C {ipin.sym} -400 -20 0 0 {name=p9 lab=VBP}
C {ipin.sym} -400 40 0 0 {name=p10 lab=VCN}
C {ipin.sym} -400 100 0 0 {name=p11 lab=VCP}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=1 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=TAIL}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=VBP}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {4 units, 20 ua into each input} -30 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=M2 L=0.5 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=TAIL}
C {lab_pin.sym} 320 30 0 1 {name=l6 lab=FA}
C {lab_pin.sym} 280 0 0 0 {name=l7 lab=INP}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=TAIL}
T {lvt for the 0.25 v input, l 0.5 for gain} 270 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=M3 L=0.5 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=TAIL}
C {lab_pin.sym} 620 30 0 1 {name=l10 lab=FB}
C {lab_pin.sym} 580 0 0 0 {name=l11 lab=INN}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=TAIL}
T {lvt for the 0.25 v input, l 0.5 for gain} 570 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M4 L=1 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=FA}
C {lab_pin.sym} 920 30 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 880 0 0 0 {name=l15 lab=VBN}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=VSS}
T {4 units, input plus 2-unit branch} 870 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M5 L=1 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=FB}
C {lab_pin.sym} 1220 30 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 1180 0 0 0 {name=l19 lab=VBN}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=VSS}
T {4 units, input plus 2-unit branch} 1170 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M6 L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 lab=OUTN}
C {lab_pin.sym} 1520 30 0 1 {name=l22 lab=FA}
C {lab_pin.sym} 1480 0 0 0 {name=l23 lab=VCN}
C {lab_pin.sym} 1520 0 0 1 {name=l24 lab=VSS}
T {2 units at vcn density} 1470 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=M7 L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l25 lab=OUTP}
C {lab_pin.sym} 20 280 0 1 {name=l26 lab=FB}
C {lab_pin.sym} -20 250 0 0 {name=l27 lab=VCN}
C {lab_pin.sym} 20 250 0 1 {name=l28 lab=VSS}
T {2 units at vcn density} -30 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 250 0 0 {name=M8 L=0.5 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 220 0 1 {name=l29 lab=PA}
C {lab_pin.sym} 320 280 0 1 {name=l30 lab=OUTN}
C {lab_pin.sym} 280 250 0 0 {name=l31 lab=VCP}
C {lab_pin.sym} 320 250 0 1 {name=l32 lab=VDD}
T {2 units at vcp density} 270 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 250 0 0 {name=M9 L=0.5 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 220 0 1 {name=l33 lab=PB}
C {lab_pin.sym} 620 280 0 1 {name=l34 lab=OUTP}
C {lab_pin.sym} 580 250 0 0 {name=l35 lab=VCP}
C {lab_pin.sym} 620 250 0 1 {name=l36 lab=VDD}
T {2 units at vcp density} 570 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 250 0 0 {name=M10 L=1 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 220 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 920 280 0 1 {name=l38 lab=PA}
C {lab_pin.sym} 880 250 0 0 {name=l39 lab=VBP}
C {lab_pin.sym} 920 250 0 1 {name=l40 lab=VDD}
T {4 units, branch plus half the cm tail} 870 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 250 0 0 {name=M11 L=1 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 220 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 1220 280 0 1 {name=l42 lab=PB}
C {lab_pin.sym} 1180 250 0 0 {name=l43 lab=VBP}
C {lab_pin.sym} 1220 250 0 1 {name=l44 lab=VDD}
T {4 units, branch plus half the cm tail} 1170 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 250 0 0 {name=M12 L=1 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 220 0 1 {name=l45 lab=CA}
C {lab_pin.sym} 1520 280 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 1480 250 0 0 {name=l47 lab=VBN}
C {lab_pin.sym} 1520 250 0 1 {name=l48 lab=VSS}
T {4 units, cm loop gain near 48 db} 1470 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=M13 L=0.5 W=6 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l49 lab=PA}
C {lab_pin.sym} 20 530 0 1 {name=l50 lab=CA}
C {lab_pin.sym} -20 500 0 0 {name=l51 lab=OUTP}
C {lab_pin.sym} 20 500 0 1 {name=l52 lab=VSS}
T {3 fingers of 2 um, 10 ua} -30 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 500 0 0 {name=M14 L=0.5 W=6 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 470 0 1 {name=l53 lab=PA}
C {lab_pin.sym} 320 530 0 1 {name=l54 lab=CA}
C {lab_pin.sym} 280 500 0 0 {name=l55 lab=OUTN}
C {lab_pin.sym} 320 500 0 1 {name=l56 lab=VSS}
T {3 fingers of 2 um, 10 ua} 270 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=M15 L=0.5 W=10 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 470 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 620 530 0 1 {name=l58 lab=CA}
C {lab_pin.sym} 580 500 0 0 {name=l59 lab=VCM}
C {lab_pin.sym} 620 500 0 1 {name=l60 lab=VSS}
T {5 fingers against 6, offsets the sinks' low-vds deficit} 570 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 500 0 0 {name=M16 L=1 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 470 0 1 {name=l61 lab=CB}
C {lab_pin.sym} 920 530 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 880 500 0 0 {name=l63 lab=VBN}
C {lab_pin.sym} 920 500 0 1 {name=l64 lab=VSS}
T {4 units, cm loop gain near 48 db} 870 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 500 0 0 {name=M17 L=0.5 W=6 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 470 0 1 {name=l65 lab=PB}
C {lab_pin.sym} 1220 530 0 1 {name=l66 lab=CB}
C {lab_pin.sym} 1180 500 0 0 {name=l67 lab=OUTP}
C {lab_pin.sym} 1220 500 0 1 {name=l68 lab=VSS}
T {3 fingers of 2 um, 10 ua} 1170 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 500 0 0 {name=M18 L=0.5 W=6 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 470 0 1 {name=l69 lab=PB}
C {lab_pin.sym} 1520 530 0 1 {name=l70 lab=CB}
C {lab_pin.sym} 1480 500 0 0 {name=l71 lab=OUTN}
C {lab_pin.sym} 1520 500 0 1 {name=l72 lab=VSS}
T {3 fingers of 2 um, 10 ua} 1470 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 750 0 0 {name=M19 L=0.5 W=10 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 720 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 20 780 0 1 {name=l74 lab=CB}
C {lab_pin.sym} -20 750 0 0 {name=l75 lab=VCM}
C {lab_pin.sym} 20 750 0 1 {name=l76 lab=VSS}
T {5 fingers against 6, offsets the sinks' low-vds deficit} -30 795 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 750 0 0 {name=C1 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 720 0 0 {name=l77 lab=OUTP}
C {lab_pin.sym} 300 780 0 0 {name=l78 lab=VSS}
T {27 ff, ugf 200 to 300 mhz} 270 795 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 750 0 0 {name=C2 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 720 0 0 {name=l79 lab=OUTN}
C {lab_pin.sym} 600 780 0 0 {name=l80 lab=VSS}
T {27 ff, ugf 200 to 300 mhz} 570 795 0 0 0.2 0.2 {}
