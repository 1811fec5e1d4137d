v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1300 200 0 1 {name=p1 lab=VDD}
C {iopin.sym} -1300 460 0 1 {name=p2 lab=VSS}
C {ipin.sym} -1300 -260 0 0 {name=p3 lab=OUTP}
C {ipin.sym} 1300 -260 0 1 {name=p4 lab=OUTN}
C {ipin.sym} -1300 40 0 0 {name=p5 lab=VCMO}
C {ipin.sym} -1300 -440 0 0 {name=p6 lab=VBN}
C {opin.sym} 60 -80 0 0 {name=p7 lab=VCMFB}
C {ipin.sym} -1300 330 0 0 {name=p8 lab=P1}
C {ipin.sym} 1300 330 0 1 {name=p9 lab=P2}

C {sky130_fd_pr/cap_mim_m3_1.sym} -400 -560 1 0 {name=C1 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -560 3 0 {name=C2 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
T {150 fF sense, divides onto the
0.4 pF sink gates at 0.43} -760 -640 0 0 0.2 0.2 {}
N -1300 -260 -1200 -260 {}
N -1200 -260 -1000 -260 {}
N -1200 -260 -1200 -560 {}
N -1200 -560 -430 -560 {}
N -370 -560 0 -560 {}
N 0 -560 370 -560 {}
N 0 -560 0 -140 {}
N 0 -140 0 -80 {}
N 0 -80 60 -80 {}
N 430 -560 1200 -560 {}
N 1200 -560 1200 -260 {}
N 1000 -260 1200 -260 {}
N 1200 -260 1300 -260 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} -1020 -200 0 0 {name=M9 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -1040 -200 0 0 {name=l1 lab=p1_gate_p}
C {lab_pin.sym} -1000 -200 0 1 {name=l2 lab=VDD}
T {passes the shorted
outputs near 0.85 V} -990 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -800 -200 0 0 {name=M10 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -820 -200 0 0 {name=l3 lab=p1_gate_n}
C {lab_pin.sym} -780 -200 0 1 {name=l4 lab=VSS}
T {matches the pmos,
injections partly cancel} -770 -130 0 0 0.2 0.2 {}
N -1000 -260 -1000 -230 {}
N -1000 -260 -780 -260 {}
N -780 -260 -780 -230 {}
N -1000 -170 -1000 -140 {}
N -1000 -140 -780 -140 {}
N -780 -170 -780 -140 {}
N -780 -140 -640 -140 {}
C {lab_wire.sym} -700 -140 0 1 {name=l5 lab=refresh_p_out}

C {sky130_fd_pr/pfet_01v8_lvt.sym} -1020 -20 2 1 {name=M13 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -1040 -20 0 0 {name=l6 lab=p2_gate_p}
C {lab_pin.sym} -1000 -20 0 1 {name=l7 lab=VDD}
T {0.85 V, pmos carries
it at ss_cold} -990 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -800 -20 2 1 {name=M14 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -820 -20 0 0 {name=l8 lab=p2_gate_n}
C {lab_pin.sym} -780 -20 0 1 {name=l9 lab=VSS}
T {matches the pmos,
injections partly cancel} -770 60 0 0 0.2 0.2 {}
N -1000 -140 -1000 -80 {}
N -1000 -80 -1000 -50 {}
N -1000 -80 -780 -80 {}
N -780 -80 -780 -50 {}
N -1000 10 -1000 40 {}
N -1000 40 -780 40 {}
N -780 10 -780 40 {}
N -1300 40 -1000 40 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} -640 -170 0 0 {name=C3 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
T {300 fF refresh, twice c1,
a third of the error left a cycle} -640 -330 0 0 0.2 0.2 {}
N -640 -200 -640 -260 {}
N -640 -260 -440 -260 {}
C {lab_wire.sym} -540 -260 0 1 {name=l10 lab=refresh_p_sense}

C {sky130_fd_pr/pfet_01v8_lvt.sym} -460 -200 0 0 {name=M11 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -480 -200 0 0 {name=l11 lab=p1_gate_p}
C {lab_pin.sym} -440 -200 0 1 {name=l12 lab=VDD}
T {vcmfb side,
about 0.7 V} -430 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -240 -200 0 0 {name=M12 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -260 -200 0 0 {name=l13 lab=p1_gate_n}
C {lab_pin.sym} -220 -200 0 1 {name=l14 lab=VSS}
T {does most of the work
near 0.7 V, 20 kohm worst} -210 -130 0 0 0.2 0.2 {}
N -440 -260 -440 -230 {}
N -440 -260 -220 -260 {}
N -220 -260 -220 -230 {}
N -440 -170 -440 -140 {}
N -440 -140 -220 -140 {}
N -220 -170 -220 -140 {}
N -220 -140 0 -140 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} -460 -380 2 1 {name=M15 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -480 -380 0 0 {name=l15 lab=p2_gate_p}
C {lab_pin.sym} -440 -380 0 1 {name=l16 lab=VDD}
T {vbn side,
about 0.7 V} -760 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -240 -380 2 1 {name=M16 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -260 -380 0 0 {name=l17 lab=p2_gate_n}
C {lab_pin.sym} -220 -380 0 1 {name=l18 lab=VSS}
T {does most of
the work near 0.7 V,
20 kohm worst} -140 -420 0 0 0.2 0.2 {}
N -440 -350 -440 -320 {}
N -440 -320 -220 -320 {}
N -220 -350 -220 -320 {}
N -440 -320 -440 -260 {}
N -440 -410 -440 -440 {}
N -440 -440 -220 -440 {}
N -220 -410 -220 -440 {}
N -220 -440 -160 -440 {}
C {lab_pin.sym} -160 -440 0 1 {name=l19 lab=VBN}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1020 -200 0 1 {name=M17 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1040 -200 0 1 {name=l20 lab=p1_gate_p}
C {lab_pin.sym} 1000 -200 0 0 {name=l21 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -200 0 1 {name=M18 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -200 0 1 {name=l22 lab=p1_gate_n}
C {lab_pin.sym} 780 -200 0 0 {name=l23 lab=VSS}
N 1000 -260 1000 -230 {}
N 780 -260 1000 -260 {}
N 780 -260 780 -230 {}
N 1000 -170 1000 -140 {}
N 780 -140 1000 -140 {}
N 780 -170 780 -140 {}
N 640 -140 780 -140 {}
C {lab_wire.sym} 700 -140 0 0 {name=l24 lab=refresh_n_out}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1020 -20 2 0 {name=M21 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1040 -20 0 1 {name=l25 lab=p2_gate_p}
C {lab_pin.sym} 1000 -20 0 0 {name=l26 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -20 2 0 {name=M22 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -20 0 1 {name=l27 lab=p2_gate_n}
C {lab_pin.sym} 780 -20 0 0 {name=l28 lab=VSS}
N 1000 -140 1000 -80 {}
N 1000 -80 1000 -50 {}
N 780 -80 1000 -80 {}
N 780 -80 780 -50 {}
N 1000 10 1000 40 {}
N 780 40 1000 40 {}
N 780 10 780 40 {}
N 1000 40 1100 40 {}
C {lab_pin.sym} 1100 40 0 1 {name=l29 lab=VCMO}

C {sky130_fd_pr/cap_mim_m3_1.sym} 640 -170 0 0 {name=C4 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
N 640 -200 640 -260 {}
N 440 -260 640 -260 {}
C {lab_wire.sym} 540 -260 0 0 {name=l30 lab=refresh_n_sense}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 -200 0 1 {name=M19 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 -200 0 1 {name=l31 lab=p1_gate_p}
C {lab_pin.sym} 440 -200 0 0 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 -200 0 1 {name=M20 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 -200 0 1 {name=l33 lab=p1_gate_n}
C {lab_pin.sym} 220 -200 0 0 {name=l34 lab=VSS}
N 440 -260 440 -230 {}
N 220 -260 440 -260 {}
N 220 -260 220 -230 {}
N 440 -170 440 -140 {}
N 220 -140 440 -140 {}
N 220 -170 220 -140 {}
N 0 -140 220 -140 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 -380 2 0 {name=M23 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 -380 0 1 {name=l35 lab=p2_gate_p}
C {lab_pin.sym} 440 -380 0 0 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 -380 2 0 {name=M24 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 -380 0 1 {name=l37 lab=p2_gate_n}
C {lab_pin.sym} 220 -380 0 0 {name=l38 lab=VSS}
N 440 -350 440 -320 {}
N 220 -320 440 -320 {}
N 220 -350 220 -320 {}
N 440 -320 440 -260 {}
N 440 -410 440 -440 {}
N 220 -440 440 -440 {}
N 220 -410 220 -440 {}
N 160 -440 220 -440 {}
C {lab_pin.sym} 160 -440 0 0 {name=l39 lab=VBN}

N -1300 200 1000 200 {}
N -1300 460 1000 460 {}

C {sky130_fd_pr/pfet_01v8.sym} -1020 280 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1000 280 0 1 {name=l40 lab=VDD}
T {twice the nmos,
drives four small gates} -980 306 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1020 380 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1000 380 0 1 {name=l41 lab=VSS}
T {minimum} -980 406 0 0 0.2 0.2 {}
N -1000 200 -1000 250 {}
N -1000 310 -1000 330 {}
N -1000 330 -1000 350 {}
N -1000 410 -1000 460 {}
N -1040 280 -1040 330 {}
N -1040 330 -1040 380 {}
N -1300 330 -1040 330 {}

C {sky130_fd_pr/pfet_01v8.sym} -720 280 0 0 {name=M3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -700 280 0 1 {name=l42 lab=VDD}
T {twice the nmos,
drives four small gates} -680 306 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -720 380 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -700 380 0 1 {name=l43 lab=VSS}
T {minimum} -680 406 0 0 0.2 0.2 {}
N -700 200 -700 250 {}
N -700 310 -700 330 {}
N -700 330 -700 350 {}
N -700 410 -700 460 {}
N -740 280 -740 330 {}
N -740 330 -740 380 {}
N -1000 330 -740 330 {}
C {lab_wire.sym} -860 330 0 1 {name=l44 lab=p1_gate_p}
N -700 330 -600 330 {}
C {lab_pin.sym} -600 330 0 1 {name=l45 lab=p1_gate_n}

C {sky130_fd_pr/pfet_01v8.sym} 1020 280 0 1 {name=M5 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 280 0 0 {name=l46 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1020 380 0 1 {name=M6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 380 0 0 {name=l47 lab=VSS}
N 1000 200 1000 250 {}
N 1000 310 1000 330 {}
N 1000 330 1000 350 {}
N 1000 410 1000 460 {}
N 1040 280 1040 330 {}
N 1040 330 1040 380 {}
N 1040 330 1300 330 {}

C {sky130_fd_pr/pfet_01v8.sym} 720 280 0 1 {name=M7 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 280 0 0 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 720 380 0 1 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 380 0 0 {name=l49 lab=VSS}
N 700 200 700 250 {}
N 700 310 700 330 {}
N 700 330 700 350 {}
N 700 410 700 460 {}
N 740 280 740 330 {}
N 740 330 740 380 {}
N 740 330 1000 330 {}
C {lab_wire.sym} 860 330 0 0 {name=l50 lab=p2_gate_p}
N 600 330 700 330 {}
C {lab_pin.sym} 600 330 0 0 {name=l51 lab=p2_gate_n}
