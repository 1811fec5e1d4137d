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
C {ipin.sym} -700 -580 0 0 {name=p12 lab=VBS}
T {INP side folds into OUTN} -200 -820 0 0 0.3 0.3 {}

N -700 -500 620 -500 {}
N -700 120 400 120 {}

C {sky130_fd_pr/pfet_01v8.sym} -420 -420 0 0 {name=M4 L=1 W=200 nf=25 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -440 -420 0 0 {name=l1 lab=VBS}
C {lab_pin.sym} -400 -420 0 1 {name=l2 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 420 -420 0 1 {name=M5 L=1 W=200 nf=25 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -420 0 1 {name=l3 lab=VBS}
C {lab_pin.sym} 400 -420 0 0 {name=l4 lab=VDD}
T {50 ua on vbs,
input plus branch} -320 -450 0 0 0.2 0.2 {}
N -400 -500 -400 -450 {}
N 400 -500 400 -450 {}
N -400 -390 -400 -350 {}
N -400 -350 -400 -310 {}
N -400 -350 -100 -350 {}
C {lab_wire.sym} -300 -350 0 1 {name=l5 lab=FA}
N 400 -390 400 -350 {}
N 400 -350 400 -310 {}
N 100 -350 400 -350 {}
C {lab_wire.sym} 300 -350 0 0 {name=l6 lab=FB}

C {sky130_fd_pr/pfet_01v8_hvt.sym} -420 -280 0 0 {name=M6 L=0.8 W=100 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} -440 -280 0 0 {name=l7 lab=VCP}
C {lab_pin.sym} -400 -280 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 420 -280 0 1 {name=M7 L=0.8 W=100 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 440 -280 0 1 {name=l9 lab=VCP}
C {lab_pin.sym} 400 -280 0 0 {name=l10 lab=VDD}
T {hvt at 0.25 ua/um, whose higher vth
lifts fa clear of m4's saturation edge} -290 -300 0 0 0.2 0.2 {}
N -400 -250 -400 -200 {}
N -400 -200 -400 -150 {}
N -700 -200 -400 -200 {}
N 400 -250 400 -200 {}
N 400 -200 400 -150 {}
N 400 -200 700 -200 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} -620 -260 2 0 {name=C2 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 -260 2 0 {name=C1 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
T {34 ff to vdd,
boost loop pm above 52 deg} 520 -170 0 0 0.2 0.2 {}
N -620 -500 -620 -290 {}
N -620 -230 -620 -200 {}
N 620 -500 620 -290 {}
N 620 -230 620 -200 {}

C {sky130_fd_pr/nfet_01v8.sym} -420 -120 0 0 {name=M8 L=0.5 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -440 -120 0 0 {name=l11 lab=VCN}
C {lab_pin.sym} -400 -120 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 420 -120 0 1 {name=M9 L=0.5 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -120 0 1 {name=l13 lab=VCN}
C {lab_pin.sym} 400 -120 0 0 {name=l14 lab=VSS}
T {25 ua at vcn density} -320 -100 0 0 0.2 0.2 {}
N -400 -90 -400 -60 {}
N -400 -60 -400 -10 {}
N -400 -60 -340 -60 {}
C {lab_pin.sym} -340 -60 0 1 {name=l15 lab=NA}
N 400 -90 400 -60 {}
N 400 -60 400 -10 {}
N 340 -60 400 -60 {}
C {lab_pin.sym} 340 -60 0 0 {name=l16 lab=NB}

C {sky130_fd_pr/nfet_01v8.sym} -420 20 0 0 {name=M10 L=1 W=20 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -440 20 0 0 {name=l17 lab=VBN}
C {lab_pin.sym} -400 20 0 1 {name=l18 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 420 20 0 1 {name=M11 L=1 W=20 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 20 0 1 {name=l19 lab=VBN}
C {lab_pin.sym} 400 20 0 0 {name=l20 lab=VSS}
T {50 ua, branch plus
half the cm tail} -320 40 0 0 0.2 0.2 {}
N -400 50 -400 120 {}
N 400 50 400 120 {}

C {sky130_fd_pr/nfet_01v8.sym} -120 -160 0 0 {name=M2 L=0.5 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -140 -160 0 0 {name=l21 lab=INP}
C {lab_pin.sym} -100 -160 0 1 {name=l22 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 120 -160 0 1 {name=M3 L=0.5 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 -160 0 1 {name=l23 lab=INN}
C {lab_pin.sym} 100 -160 0 0 {name=l24 lab=VSS}
T {senses vdd - 0.25 v,
l 0.5 for gain} -60 -300 0 0 0.2 0.2 {}
N -100 -350 -100 -190 {}
N 100 -350 100 -190 {}
N -100 -130 -100 -100 {}
N 100 -130 100 -100 {}
N -100 -100 0 -100 {}
N 0 -100 100 -100 {}
C {lab_wire.sym} 60 -100 0 1 {name=l25 lab=TAIL}

C {sky130_fd_pr/nfet_01v8.sym} -20 -20 0 0 {name=M1 L=1 W=20 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -40 -20 0 0 {name=l26 lab=VBN}
C {lab_pin.sym} 0 -20 0 1 {name=l27 lab=VSS}
T {5 units,
25 ua into each input} 90 0 0 0 0.2 0.2 {}
N 0 -100 0 -50 {}
N 0 10 0 120 {}

N -620 220 320 220 {}
C {lab_pin.sym} -620 220 0 0 {name=l28 lab=VDD}
N -620 540 540 540 {}
C {lab_pin.sym} -620 540 0 0 {name=l29 lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} -340 290 0 0 {name=M12 L=1 W=120 nf=15 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -360 290 0 0 {name=l30 lab=VBP}
C {lab_pin.sym} -320 290 0 1 {name=l31 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 340 290 0 1 {name=M16 L=1 W=120 nf=15 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 290 0 1 {name=l32 lab=VBP}
C {lab_pin.sym} 320 290 0 0 {name=l33 lab=VDD}
T {50 ua, wide sense pair keeps
the tail saturated at 1.65 v} -230 250 0 0 0.2 0.2 {}
N -320 220 -320 260 {}
N -320 320 -320 360 {}
N 320 220 320 260 {}
N 320 320 320 360 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} -560 420 0 0 {name=M15 L=0.5 W=50 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -580 420 0 0 {name=l34 lab=VCM}
C {lab_pin.sym} -540 420 0 1 {name=l35 lab=CA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 420 0 1 {name=M19 L=0.5 W=50 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 420 0 1 {name=l36 lab=VCM}
C {lab_pin.sym} 540 420 0 0 {name=l37 lab=CB}
T {lvt, 50 um against the pair's
60 um centres gp on vcm} -720 320 0 0 0.2 0.2 {}
N -540 360 -540 390 {}
N -540 450 -540 540 {}
N 540 360 540 390 {}
N 540 450 540 540 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} -340 420 0 0 {name=M13 L=0.5 W=30 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -360 420 0 0 {name=l38 lab=OUTP}
C {lab_pin.sym} -320 420 0 1 {name=l39 lab=CA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -180 420 0 0 {name=M14 L=0.5 W=30 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -200 420 0 0 {name=l40 lab=OUTN}
C {lab_pin.sym} -160 420 0 1 {name=l41 lab=CA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 420 0 1 {name=M17 L=0.5 W=30 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 360 420 0 1 {name=l42 lab=OUTP}
C {lab_pin.sym} 320 420 0 0 {name=l43 lab=CB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 180 420 0 1 {name=M18 L=0.5 W=30 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 200 420 0 1 {name=l44 lab=OUTN}
C {lab_pin.sym} 160 420 0 0 {name=l45 lab=CB}
T {lvt, 6 fingers of 5 um, 12.5 ua} -300 495 0 0 0.2 0.2 {}
N -540 360 -320 360 {}
N -320 360 -160 360 {}
C {lab_wire.sym} -440 360 0 1 {name=l46 lab=CA}
N -320 360 -320 390 {}
N -160 360 -160 390 {}
N -320 450 -320 480 {}
N -160 450 -160 480 {}
N -320 480 -160 480 {}
N -160 480 -100 480 {}
C {lab_pin.sym} -100 480 0 1 {name=l47 lab=NA}
N 320 360 540 360 {}
N 160 360 320 360 {}
C {lab_wire.sym} 440 360 0 0 {name=l48 lab=CB}
N 320 360 320 390 {}
N 160 360 160 390 {}
N 320 450 320 480 {}
N 160 450 160 480 {}
N 160 480 320 480 {}
N 100 480 160 480 {}
C {lab_pin.sym} 100 480 0 0 {name=l49 lab=NB}
