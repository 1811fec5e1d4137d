v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -500 0 1 {name=p1 lab=VDD}
C {iopin.sym} -700 120 0 1 {name=p2 lab=VSS}
C {ipin.sym} -700 -820 0 0 {name=p3 lab=INP}
C {ipin.sym} 700 -820 0 1 {name=p4 lab=INN}
C {opin.sym} 700 -200 0 0 {name=p5 lab=OUTP}
C {opin.sym} -700 -200 0 1 {name=p6 lab=OUTN}
C {ipin.sym} -700 -780 0 0 {name=p7 lab=VCM}
C {ipin.sym} -700 -740 0 0 {name=p8 lab=VBN}
C {ipin.sym} -700 -700 0 0 {name=p9 lab=VBP}
C {ipin.sym} -700 -660 0 0 {name=p10 lab=VCN}
C {ipin.sym} -700 -620 0 0 {name=p11 lab=VCP}
T {INP side folds into OUTN} -200 -820 0 0 0.3 0.3 {}

N -700 -500 400 -500 {}
N -700 120 620 120 {}

C {sky130_fd_pr/pfet_01v8.sym} -20 -420 0 0 {name=M1 L=1 W=96 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -40 -420 0 0 {name=l1 lab=VBP}
C {lab_pin.sym} 0 -420 0 1 {name=l2 lab=VDD}
T {4 units,
20 ua into each input} 90 -450 0 0 0.2 0.2 {}
N 0 -500 0 -450 {}
N 0 -390 0 -340 {}
N -100 -340 0 -340 {}
N 0 -340 100 -340 {}
C {lab_wire.sym} 60 -340 0 1 {name=l3 lab=TAIL}

C {sky130_fd_pr/pfet_01v8_lvt.sym} -120 -280 0 0 {name=M2 L=0.5 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -140 -280 0 0 {name=l4 lab=INP}
C {lab_pin.sym} -100 -280 0 1 {name=l5 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 -280 0 1 {name=M3 L=0.5 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 140 -280 0 1 {name=l6 lab=INN}
C {lab_pin.sym} 100 -280 0 0 {name=l7 lab=TAIL}
T {lvt, 20 um for less
booster noise,
l 0.5 for gain} -60 -220 0 0 0.2 0.2 {}
N -100 -340 -100 -310 {}
N 100 -340 100 -310 {}
N -100 -250 -100 -60 {}
N 100 -250 100 -60 {}

C {sky130_fd_pr/pfet_01v8.sym} -420 -420 0 0 {name=M10 L=1 W=96 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -440 -420 0 0 {name=l8 lab=VBP}
C {lab_pin.sym} -400 -420 0 1 {name=l9 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 420 -420 0 1 {name=M11 L=1 W=96 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -420 0 1 {name=l10 lab=VBP}
C {lab_pin.sym} 400 -420 0 0 {name=l11 lab=VDD}
T {4 units, branch plus
half the cm tail} -320 -450 0 0 0.2 0.2 {}
N -400 -500 -400 -450 {}
N 400 -500 400 -450 {}
N -400 -390 -400 -350 {}
N -400 -350 -400 -310 {}
N -400 -350 -340 -350 {}
C {lab_pin.sym} -340 -350 0 1 {name=l12 lab=PA}
N 400 -390 400 -350 {}
N 400 -350 400 -310 {}
N 340 -350 400 -350 {}
C {lab_pin.sym} 340 -350 0 0 {name=l13 lab=PB}

C {sky130_fd_pr/pfet_01v8.sym} -420 -280 0 0 {name=M8 L=0.5 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -440 -280 0 0 {name=l14 lab=VCP}
C {lab_pin.sym} -400 -280 0 1 {name=l15 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 420 -280 0 1 {name=M9 L=0.5 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -280 0 1 {name=l16 lab=VCP}
C {lab_pin.sym} 400 -280 0 0 {name=l17 lab=VDD}
T {2 units at vcp density} -320 -300 0 0 0.2 0.2 {}
N -400 -250 -400 -200 {}
N -400 -200 -400 -150 {}
N -700 -200 -400 -200 {}
N 400 -250 400 -200 {}
N 400 -200 400 -150 {}
N 400 -200 700 -200 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} -620 -140 0 0 {name=C2 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 -140 0 0 {name=C1 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
T {27 ff, ugf 200 to 300 mhz} 520 -90 0 0 0.2 0.2 {}
N -620 -200 -620 -170 {}
N -620 -110 -620 120 {}
N 620 -200 620 -170 {}
N 620 -110 620 120 {}

C {sky130_fd_pr/nfet_01v8.sym} -420 -120 0 0 {name=M6 L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -440 -120 0 0 {name=l18 lab=VCN}
C {lab_pin.sym} -400 -120 0 1 {name=l19 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 420 -120 0 1 {name=M7 L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -120 0 1 {name=l20 lab=VCN}
C {lab_pin.sym} 400 -120 0 0 {name=l21 lab=VSS}
T {2 units at vcn density} -320 -140 0 0 0.2 0.2 {}
N -400 -90 -400 -60 {}
N -400 -60 -400 -10 {}
N -400 -60 -100 -60 {}
C {lab_wire.sym} -300 -60 0 1 {name=l22 lab=FA}
N 400 -90 400 -60 {}
N 400 -60 400 -10 {}
N 100 -60 400 -60 {}
C {lab_wire.sym} 300 -60 0 0 {name=l23 lab=FB}

C {sky130_fd_pr/nfet_01v8.sym} -420 20 0 0 {name=M4 L=1 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -440 20 0 0 {name=l24 lab=VBN}
C {lab_pin.sym} -400 20 0 1 {name=l25 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 420 20 0 1 {name=M5 L=1 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 20 0 1 {name=l26 lab=VBN}
C {lab_pin.sym} 400 20 0 0 {name=l27 lab=VSS}
T {4 units, input plus
2-unit branch} -320 10 0 0 0.2 0.2 {}
N -400 50 -400 120 {}
N 400 50 400 120 {}

N -620 220 540 220 {}
C {lab_pin.sym} -620 220 0 0 {name=l28 lab=VDD}
N -620 540 320 540 {}
C {lab_pin.sym} -620 540 0 0 {name=l29 lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} -560 320 0 0 {name=M15 L=0.5 W=10 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 320 0 0 {name=l30 lab=VCM}
C {lab_pin.sym} -540 320 0 1 {name=l31 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 560 320 0 1 {name=M19 L=0.5 W=10 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 320 0 1 {name=l32 lab=VCM}
C {lab_pin.sym} 540 320 0 0 {name=l33 lab=VSS}
T {5 fingers against 6,
offsets the sinks'
low-vds deficit} -720 400 0 0 0.2 0.2 {}
N -540 220 -540 290 {}
N 540 220 540 290 {}

C {sky130_fd_pr/nfet_01v8.sym} -340 320 0 0 {name=M13 L=0.5 W=6 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -360 320 0 0 {name=l34 lab=OUTP}
C {lab_pin.sym} -320 320 0 1 {name=l35 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -180 320 0 0 {name=M14 L=0.5 W=6 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -200 320 0 0 {name=l36 lab=OUTN}
C {lab_pin.sym} -160 320 0 1 {name=l37 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 340 320 0 1 {name=M17 L=0.5 W=6 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 320 0 1 {name=l38 lab=OUTP}
C {lab_pin.sym} 320 320 0 0 {name=l39 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 180 320 0 1 {name=M18 L=0.5 W=6 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 320 0 1 {name=l40 lab=OUTN}
C {lab_pin.sym} 160 320 0 0 {name=l41 lab=VSS}
T {3 fingers of 2 um, 10 ua} -300 395 0 0 0.2 0.2 {}
N -320 290 -320 260 {}
N -160 290 -160 260 {}
N -320 260 -160 260 {}
N -160 260 -100 260 {}
C {lab_pin.sym} -100 260 0 1 {name=l42 lab=PA}
N 320 290 320 260 {}
N 160 290 160 260 {}
N 160 260 320 260 {}
N 100 260 160 260 {}
C {lab_pin.sym} 100 260 0 0 {name=l43 lab=PB}
N -540 350 -540 380 {}
N -320 350 -320 380 {}
N -160 350 -160 380 {}
N -540 380 -320 380 {}
N -320 380 -160 380 {}
C {lab_wire.sym} -440 380 0 1 {name=l44 lab=CA}
N 540 350 540 380 {}
N 320 350 320 380 {}
N 160 350 160 380 {}
N 320 380 540 380 {}
N 160 380 320 380 {}
C {lab_wire.sym} 440 380 0 0 {name=l45 lab=CB}

C {sky130_fd_pr/nfet_01v8.sym} -340 460 0 0 {name=M12 L=1 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -360 460 0 0 {name=l46 lab=VBN}
C {lab_pin.sym} -320 460 0 1 {name=l47 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 340 460 0 1 {name=M16 L=1 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 460 0 1 {name=l48 lab=VBN}
C {lab_pin.sym} 320 460 0 0 {name=l49 lab=VSS}
T {4 units, cm loop
gain near 48 db} -230 450 0 0 0.2 0.2 {}
N -320 380 -320 430 {}
N -320 490 -320 540 {}
N 320 380 320 430 {}
N 320 490 320 540 {}
