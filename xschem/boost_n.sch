v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 120 0 0 {name=p4 lab=INN}
C {opin.sym} -400 160 0 0 {name=p5 lab=OUTP}
C {opin.sym} -400 200 0 0 {name=p6 lab=OUTN}
C {ipin.sym} -400 240 0 0 {name=p7 lab=VCM}
C {ipin.sym} -400 280 0 0 {name=p8 lab=VBN}
C {ipin.sym} -400 320 0 0 {name=p9 lab=VBP}
C {ipin.sym} -400 360 0 0 {name=p10 lab=VCN}
C {ipin.sym} -400 400 0 0 {name=p11 lab=VCP}
T {typed out by typeout.py from its device table} -400 460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=1 W=96 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=TAIL}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l4 lab=VBP}
T {4 units, 20 ua into each input} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=M2 L=0.5 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l5 lab=TAIL}
C {lab_pin.sym} 620 30 0 1 {name=l6 lab=FA}
C {lab_pin.sym} 620 0 0 1 {name=l7 lab=TAIL}
C {lab_pin.sym} 580 0 0 0 {name=l8 lab=INP}
T {lvt, 20 um for less booster noise, l 0.5 for gain} 660 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=M3 L=0.5 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l9 lab=TAIL}
C {lab_pin.sym} 1220 30 0 1 {name=l10 lab=FB}
C {lab_pin.sym} 1220 0 0 1 {name=l11 lab=TAIL}
C {lab_pin.sym} 1180 0 0 0 {name=l12 lab=INN}
T {lvt, 20 um for less booster noise, l 0.5 for gain} 1260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=M4 L=1 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l13 lab=FA}
C {lab_pin.sym} 1820 30 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 1820 0 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1780 0 0 0 {name=l16 lab=VBN}
T {4 units, input plus 2-unit branch} 1860 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=M5 L=1 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l17 lab=FB}
C {lab_pin.sym} 20 270 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 20 240 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} -20 240 0 0 {name=l20 lab=VBN}
T {4 units, input plus 2-unit branch} 60 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 240 0 0 {name=M6 L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 210 0 1 {name=l21 lab=OUTN}
C {lab_pin.sym} 620 270 0 1 {name=l22 lab=FA}
C {lab_pin.sym} 620 240 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 580 240 0 0 {name=l24 lab=VCN}
T {2 units at vcn density} 660 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 240 0 0 {name=M7 L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 210 0 1 {name=l25 lab=OUTP}
C {lab_pin.sym} 1220 270 0 1 {name=l26 lab=FB}
C {lab_pin.sym} 1220 240 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 1180 240 0 0 {name=l28 lab=VCN}
T {2 units at vcn density} 1260 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 240 0 0 {name=M8 L=0.5 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 210 0 1 {name=l29 lab=PA}
C {lab_pin.sym} 1820 270 0 1 {name=l30 lab=OUTN}
C {lab_pin.sym} 1820 240 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 1780 240 0 0 {name=l32 lab=VCP}
T {2 units at vcp density} 1860 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=M9 L=0.5 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l33 lab=PB}
C {lab_pin.sym} 20 510 0 1 {name=l34 lab=OUTP}
C {lab_pin.sym} 20 480 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} -20 480 0 0 {name=l36 lab=VCP}
T {2 units at vcp density} 60 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 480 0 0 {name=M10 L=1 W=96 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 450 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 620 510 0 1 {name=l38 lab=PA}
C {lab_pin.sym} 620 480 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 580 480 0 0 {name=l40 lab=VBP}
T {4 units, branch plus half the cm tail} 660 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 480 0 0 {name=M11 L=1 W=96 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 450 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 1220 510 0 1 {name=l42 lab=PB}
C {lab_pin.sym} 1220 480 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 1180 480 0 0 {name=l44 lab=VBP}
T {4 units, branch plus half the cm tail} 1260 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 480 0 0 {name=M12 L=1 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 450 0 1 {name=l45 lab=CA}
C {lab_pin.sym} 1820 510 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 1820 480 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1780 480 0 0 {name=l48 lab=VBN}
T {4 units, cm loop gain near 48 db} 1860 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 720 0 0 {name=M13 L=0.5 W=6 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l49 lab=PA}
C {lab_pin.sym} 20 750 0 1 {name=l50 lab=CA}
C {lab_pin.sym} 20 720 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} -20 720 0 0 {name=l52 lab=OUTP}
T {3 fingers of 2 um, 10 ua} 60 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 720 0 0 {name=M14 L=0.5 W=6 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 690 0 1 {name=l53 lab=PA}
C {lab_pin.sym} 620 750 0 1 {name=l54 lab=CA}
C {lab_pin.sym} 620 720 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 580 720 0 0 {name=l56 lab=OUTN}
T {3 fingers of 2 um, 10 ua} 660 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 720 0 0 {name=M15 L=0.5 W=10 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 690 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 1220 750 0 1 {name=l58 lab=CA}
C {lab_pin.sym} 1220 720 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1180 720 0 0 {name=l60 lab=VCM}
T {5 fingers against 6, offsets the sinks' low-vds deficit} 1260 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 720 0 0 {name=M16 L=1 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 690 0 1 {name=l61 lab=CB}
C {lab_pin.sym} 1820 750 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 1820 720 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1780 720 0 0 {name=l64 lab=VBN}
T {4 units, cm loop gain near 48 db} 1860 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 960 0 0 {name=M17 L=0.5 W=6 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l65 lab=PB}
C {lab_pin.sym} 20 990 0 1 {name=l66 lab=CB}
C {lab_pin.sym} 20 960 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} -20 960 0 0 {name=l68 lab=OUTP}
T {3 fingers of 2 um, 10 ua} 60 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 960 0 0 {name=M18 L=0.5 W=6 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 930 0 1 {name=l69 lab=PB}
C {lab_pin.sym} 620 990 0 1 {name=l70 lab=CB}
C {lab_pin.sym} 620 960 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 580 960 0 0 {name=l72 lab=OUTN}
T {3 fingers of 2 um, 10 ua} 660 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 960 0 0 {name=M19 L=0.5 W=10 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 930 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 1220 990 0 1 {name=l74 lab=CB}
C {lab_pin.sym} 1220 960 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 1180 960 0 0 {name=l76 lab=VCM}
T {5 fingers against 6, offsets the sinks' low-vds deficit} 1260 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 960 0 0 {name=C1 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 930 0 1 {name=l77 lab=OUTP}
C {lab_pin.sym} 1800 990 0 1 {name=l78 lab=VSS}
T {27 ff, ugf 200 to 300 mhz} 1860 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1200 0 0 {name=C2 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 1 {name=l79 lab=OUTN}
C {lab_pin.sym} 0 1230 0 1 {name=l80 lab=VSS}
T {27 ff, ugf 200 to 300 mhz} 60 1240 0 0 0.2 0.2 {}
