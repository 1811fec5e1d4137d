v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1240 -500 0 1 {name=p1 lab=VDD}
C {iopin.sym} -1240 120 0 1 {name=p2 lab=VSS}
C {ipin.sym} -1240 -200 0 0 {name=p3 lab=IREF}
C {opin.sym} 2000 -320 0 0 {name=p4 lab=VBN}
C {opin.sym} 2000 -280 0 0 {name=p5 lab=VBP}
C {opin.sym} 2000 -80 0 0 {name=p10 lab=VBS}
C {opin.sym} 2000 -240 0 0 {name=p6 lab=VCN}
C {opin.sym} 2000 -200 0 0 {name=p7 lab=VCP}
C {opin.sym} 2000 -160 0 0 {name=p8 lab=VRN}
C {opin.sym} 2000 -120 0 0 {name=p9 lab=VRP}

N -1240 -500 3180 -500 {}
N -1240 120 3180 120 {}

C {sky130_fd_pr/res_high_po.sym} -1160 -140 0 0 {name=R1 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -1180 -140 0 0 {name=l1 lab=VSS}
C {lab_pin.sym} -1160 -60 0 0 {name=l2 lab=VBN}
T {5 kohm, no dc current,
splits iref from
the vbn line} -1230 -40 0 0 0.2 0.2 {}
N -1240 -200 -1160 -200 {}
N -1160 -200 -1000 -200 {}
N -1000 -200 -860 -200 {}
N -1160 -200 -1160 -170 {}
N -1160 -110 -1160 -60 {}

C {sky130_fd_pr/nfet_01v8.sym} -1020 -120 0 0 {name=MN2 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1040 -120 0 0 {name=l3 lab=VCN}
C {lab_pin.sym} -1000 -120 0 1 {name=l4 lab=VSS}
T {reference cascode,
same as the vcn replica} -990 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1020 20 0 0 {name=MN1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1040 20 0 0 {name=l5 lab=IREF}
C {lab_pin.sym} -1000 20 0 1 {name=l6 lab=VSS}
T {unit reference sink,
runs at the sinks'
own drain level} -990 50 0 0 0.2 0.2 {}
N -1000 -200 -1000 -150 {}
N -1000 -90 -1000 -50 {}
N -1000 -50 -1000 -10 {}
C {lab_wire.sym} -1000 -50 0 1 {name=l7 lab=NC1}
N -1000 50 -1000 120 {}

C {sky130_fd_pr/nfet_01v8.sym} -880 -120 0 0 {name=MNST L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -860 -120 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} -860 -60 0 1 {name=l9 lab=VCN}
T {start-up, lifts vcn
if iref has no path,
vgs=0 in operation} -850 -40 0 0 0.2 0.2 {}
N -860 -200 -860 -150 {}
N -900 -120 -900 -170 {}
N -900 -170 -860 -170 {}
N -860 -90 -860 -60 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} -700 -280 0 0 {name=MNBC L=0.5 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -720 -280 0 0 {name=l10 lab=VCN}
C {lab_pin.sym} -680 -280 0 1 {name=l11 lab=VSS}
T {cascode, keeps vdd
edges off vbn through
the follower} -670 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -700 -120 0 0 {name=MNB L=1 W=60 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -720 -120 0 0 {name=l12 lab=VBN}
C {lab_pin.sym} -680 -120 0 1 {name=l13 lab=VSS}
T {weak-inversion follower,
sn = vbn - vgs tracks
vdsat + 0.1 v} -670 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -700 20 0 0 {name=MNS L=1 W=12 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -720 20 0 0 {name=l14 lab=VBN}
C {lab_pin.sym} -680 20 0 1 {name=l15 lab=VSS}
T {three unit sinks
under sn} -670 50 0 0 0.2 0.2 {}
N -680 -500 -680 -310 {}
N -680 -250 -680 -200 {}
N -680 -200 -680 -150 {}
C {lab_wire.sym} -680 -200 0 1 {name=l16 lab=NBD}
N -680 -90 -680 -50 {}
N -680 -50 -680 -10 {}
N -680 -50 -500 -50 {}
N -500 -50 -320 -50 {}
C {lab_wire.sym} -590 -50 0 1 {name=l17 lab=SN}
N -680 50 -680 120 {}

C {sky130_fd_pr/pfet_01v8.sym} -520 -420 0 0 {name=MPFC L=1 W=24 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -540 -420 0 0 {name=l18 lab=VBP}
C {lab_pin.sym} -500 -420 0 1 {name=l19 lab=VDD}
T {unit source into
the vcn replica} -490 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -520 -120 0 0 {name=MNRC L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -500 -120 0 1 {name=l20 lab=VSS}
T {vcn replica,
10 ua at 2.5 ua/um} -490 -90 0 0 0.2 0.2 {}
N -500 -500 -500 -450 {}
N -500 -390 -500 -200 {}
N -500 -200 -500 -150 {}
C {lab_wire.sym} -500 -250 0 1 {name=l21 lab=VCN}
N -540 -120 -540 -170 {}
N -540 -170 -500 -170 {}
N -500 -90 -500 -50 {}

C {sky130_fd_pr/pfet_01v8.sym} -340 -420 0 0 {name=MPFR L=1 W=24 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -360 -420 0 0 {name=l22 lab=VBP}
C {lab_pin.sym} -320 -420 0 1 {name=l23 lab=VDD}
T {unit source into
the vrn replica} -310 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -340 -120 0 0 {name=MNRR L=0.3 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 -120 0 1 {name=l24 lab=VSS}
T {vrn replica, 3.3 ua/um
against the main cascode's 4.6,
fn 20 mV lower for the cascode
at the 0.45 V end} -310 -90 0 0 0.2 0.2 {}
N -320 -500 -320 -450 {}
N -320 -390 -320 -200 {}
N -320 -200 -320 -150 {}
C {lab_wire.sym} -320 -250 0 1 {name=l25 lab=VRN}
N -360 -120 -360 -170 {}
N -360 -170 -320 -170 {}
N -320 -90 -320 -50 {}

C {sky130_fd_pr/pfet_01v8.sym} -140 -420 0 0 {name=MP1 L=1 W=24 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -160 -420 0 0 {name=l26 lab=VBP}
C {lab_pin.sym} -120 -420 0 1 {name=l27 lab=VDD}
T {unit reference source,
runs at the sources'
own drain level} -110 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -140 -280 0 0 {name=MP2 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -160 -280 0 0 {name=l28 lab=VCP}
C {lab_pin.sym} -120 -280 0 1 {name=l29 lab=VDD}
T {reference cascode,
same as the vcp replica} -110 -245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -140 -120 0 0 {name=MN3C L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -160 -120 0 0 {name=l30 lab=VCN}
C {lab_pin.sym} -120 -120 0 1 {name=l31 lab=VSS}
T {cascode, removes
5 % clm error of mn3} -110 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -140 20 0 0 {name=MN3 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -160 20 0 0 {name=l32 lab=VBN}
C {lab_pin.sym} -120 20 0 1 {name=l33 lab=VSS}
T {unit sink feeding
the pmos reference} -110 50 0 0 0.2 0.2 {}
N -120 -500 -120 -450 {}
N -120 -390 -120 -350 {}
N -120 -350 -120 -310 {}
C {lab_wire.sym} -120 -350 0 1 {name=l34 lab=PC1}
N -120 -250 -120 -200 {}
N -120 -200 -120 -150 {}
C {lab_wire.sym} -120 -200 0 1 {name=l35 lab=VBP}
N -120 -90 -120 -50 {}
N -120 -50 -120 -10 {}
C {lab_wire.sym} -120 -50 0 1 {name=l36 lab=N3D}
N -120 50 -120 120 {}

C {sky130_fd_pr/pfet_01v8.sym} 60 -420 0 0 {name=MPS L=1 W=48 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 40 -420 0 0 {name=l37 lab=VBP}
C {lab_pin.sym} 80 -420 0 1 {name=l38 lab=VDD}
T {two unit sources over sp} 90 -475 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 -280 0 0 {name=MPB L=1 W=18 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 40 -280 0 0 {name=l39 lab=GP}
C {lab_pin.sym} 80 -280 0 1 {name=l40 lab=VDD}
T {moderate-inversion
follower, sp tracks
vdd - vdsat - 55 to 80 mv} 90 -200 0 0 0.2 0.2 {}
N 80 -500 80 -450 {}
N 80 -390 80 -340 {}
N 80 -340 80 -310 {}
N 80 -340 280 -340 {}
C {lab_wire.sym} 180 -340 0 1 {name=l41 lab=SP}
N 80 -250 80 120 {}

C {sky130_fd_pr/pfet_01v8.sym} 260 -280 0 0 {name=MPRC L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -280 0 1 {name=l42 lab=VDD}
T {vcp replica,
10 ua at 1.25 ua/um} 290 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 20 0 0 {name=MN4 L=1 W=12 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 20 0 0 {name=l43 lab=GW}
C {lab_pin.sym} 280 20 0 1 {name=l44 lab=VSS}
T {low-vdsat sink, vcp
falls to 0.25 v at
ss_cold 1.65 v} 290 50 0 0 0.2 0.2 {}
N 280 -340 280 -310 {}
N 240 -280 240 -230 {}
N 240 -230 280 -230 {}
N 280 -250 280 -100 {}
N 280 -100 280 -10 {}
C {lab_wire.sym} 280 -100 0 1 {name=l45 lab=VCP}
N 280 50 280 120 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 -280 0 0 {name=MPRR L=0.5 W=26 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 -280 0 1 {name=l46 lab=VDD}
T {main cascode replica,
0.38 ua/um as they, drain
held low like theirs} 490 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 20 0 0 {name=MN5 L=1 W=12 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 20 0 0 {name=l47 lab=GW}
C {lab_pin.sym} 480 20 0 1 {name=l48 lab=VSS}
T {low-vdsat sink,
sets the replica current} 490 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 480 -310 0 1 {name=l80 lab=SR}
C {lab_pin.sym} 440 -280 0 0 {name=l81 lab=VRP}
N 480 -250 480 -200 {}
C {lab_pin.sym} 480 -200 0 1 {name=l82 lab=DR}
N 480 -100 480 -10 {}
C {lab_wire.sym} 480 -100 0 1 {name=l49 lab=VRP}
N 480 50 480 120 {}

C {sky130_fd_pr/pfet_01v8.sym} 660 -420 0 0 {name=MPG L=2.7 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 -420 0 1 {name=l50 lab=VDD}
T {long diode, sets the
follower gate, l trims sp} 690 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 20 0 0 {name=MNFG L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 20 0 0 {name=l51 lab=VBN}
C {lab_pin.sym} 680 20 0 1 {name=l52 lab=VSS}
T {unit sink for mpg} 690 50 0 0 0.2 0.2 {}
N 680 -500 680 -450 {}
N 640 -420 640 -370 {}
N 640 -370 680 -370 {}
N 680 -390 680 -200 {}
N 680 -200 680 -10 {}
C {lab_wire.sym} 680 -200 0 1 {name=l53 lab=GP}
N 680 50 680 120 {}

C {sky130_fd_pr/pfet_01v8.sym} 860 -420 0 0 {name=MPFW L=1 W=24 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 -420 0 0 {name=l54 lab=VBP}
C {lab_pin.sym} 880 -420 0 1 {name=l55 lab=VDD}
T {unit source into mnw} 890 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 860 20 0 0 {name=MNW L=1 W=12 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 20 0 1 {name=l56 lab=VSS}
T {third-density diode,
vdsat 72 mv at ss_cold} 890 50 0 0 0.2 0.2 {}
N 880 -500 880 -450 {}
N 880 -390 880 -200 {}
N 880 -200 880 -10 {}
C {lab_wire.sym} 880 -200 0 1 {name=l57 lab=GW}
N 840 20 840 -30 {}
N 840 -30 880 -30 {}
N 880 50 880 120 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 -420 2 0 {name=C4 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1080 -390 0 0 {name=l58 lab=VBP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 -420 2 0 {name=C5 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1240 -390 0 0 {name=l59 lab=VCP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -420 2 0 {name=C6 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 -390 0 0 {name=l60 lab=VRP}
N 1080 -500 1080 -450 {}
N 1240 -500 1240 -450 {}
N 1400 -500 1400 -450 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 20 0 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1080 -10 0 0 {name=l61 lab=VBN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 20 0 0 {name=C2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1240 -10 0 0 {name=l62 lab=VCN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 20 0 0 {name=C3 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 -10 0 0 {name=l63 lab=VRN}
N 1080 50 1080 120 {}
N 1240 50 1240 120 {}
N 1400 50 1400 120 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 -420 0 0 {name=MPBS L=1 W=80 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -420 0 1 {name=l70 lab=VDD}
T {diode of the main sources' gate line,
0.25 ua/um as they, lower vdsat
than the tail's vbp} 1590 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 20 0 0 {name=MNBS L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 20 0 0 {name=l71 lab=VBN}
C {lab_pin.sym} 1580 20 0 1 {name=l72 lab=VSS}
T {two unit sinks, 20 ua} 1590 50 0 0 0.2 0.2 {}
N 1580 -500 1580 -450 {}
N 1540 -420 1540 -370 {}
N 1540 -370 1580 -370 {}
N 1580 -390 1580 -200 {}
N 1580 -200 1580 -10 {}
C {lab_wire.sym} 1580 -200 0 1 {name=l73 lab=VBS}
N 1580 50 1580 120 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 -420 2 0 {name=C7 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1760 -390 0 0 {name=l74 lab=VBS}
N 1760 -500 1760 -450 {}

T {1 pf decoupling to
the rail of its devices} 1080 -240 0 0 0.2 0.2 {}

C {capa.sym} 600 240 0 0 {name=CW1 m=1 value=20f lvs_ignore=open}
C {lab_pin.sym} 600 210 0 0 {name=l64 lab=VBN}
C {capa.sym} 700 240 0 0 {name=CW2 m=1 value=20f lvs_ignore=open}
C {lab_pin.sym} 700 210 0 0 {name=l65 lab=VBP}
C {capa.sym} 800 240 0 0 {name=CW3 m=1 value=20f lvs_ignore=open}
C {lab_pin.sym} 800 210 0 0 {name=l66 lab=VCN}
C {capa.sym} 900 240 0 0 {name=CW4 m=1 value=20f lvs_ignore=open}
C {lab_pin.sym} 900 210 0 0 {name=l67 lab=VCP}
C {capa.sym} 1000 240 0 0 {name=CW5 m=1 value=20f lvs_ignore=open}
C {lab_pin.sym} 1000 210 0 0 {name=l68 lab=VRN}
C {capa.sym} 1100 240 0 0 {name=CW6 m=1 value=20f lvs_ignore=open}
C {capa.sym} 1200 240 0 0 {name=CW7 m=1 value=20f lvs_ignore=open}
C {lab_pin.sym} 1200 210 0 0 {name=l75 lab=VBS}
N 1200 270 1200 300 {}
C {lab_pin.sym} 1100 210 0 0 {name=l69 lab=VRP}
N 500 120 500 300 {}
N 500 300 1200 300 {}
N 600 270 600 300 {}
N 700 270 700 300 {}
N 800 270 800 300 {}
N 900 270 900 300 {}
N 1000 270 1000 300 {}
N 1100 270 1100 300 {}
T {wire estimates, absent from the lvs netlist} 500 320 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 2200 -420 0 0 {name=MPFD L=1 W=100 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -420 0 1 {name=l101 lab=VDD}
T {feed diode, 0.1 ua/um for
a low vdsat under sr} 2230 -370 0 0 0.2 0.2 {}
N 2220 -500 2220 -450 {}
N 2180 -420 2180 -370 {}
N 2180 -370 2220 -370 {}
N 2220 -390 2220 -10 {}
C {lab_wire.sym} 2220 -200 0 1 {name=l102 lab=GF}
C {sky130_fd_pr/nfet_01v8.sym} 2200 20 0 0 {name=MNFD L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 20 0 0 {name=l103 lab=VBN}
C {lab_pin.sym} 2220 20 0 1 {name=l104 lab=VSS}
N 2220 50 2220 120 {}
T {unit sink} 2230 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2440 -420 0 0 {name=MPSR L=1 W=200 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -420 0 0 {name=l105 lab=GF}
C {lab_pin.sym} 2460 -420 0 1 {name=l106 lab=VDD}
T {20 ua into sr} 2470 -470 0 0 0.2 0.2 {}
N 2460 -500 2460 -450 {}
N 2460 -390 2460 -310 {}
C {lab_wire.sym} 2460 -350 0 1 {name=l107 lab=SR}
C {sky130_fd_pr/pfet_01v8.sym} 2440 -280 0 0 {name=MPBR L=4 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -280 0 0 {name=l108 lab=GR}
C {lab_pin.sym} 2460 -280 0 1 {name=l109 lab=SR}
N 2460 -250 2460 120 {}
T {follower, own well,
0.25 ua/um against the
diode's 0.67: sr tracks
vdd - vdsat - 40 mv} 2470 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2680 -420 0 0 {name=MPGR L=4 W=13.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2700 -420 0 1 {name=l110 lab=VDD}
T {long diode, its width
sets the sr level} 2710 -370 0 0 0.2 0.2 {}
N 2700 -500 2700 -450 {}
N 2660 -420 2660 -370 {}
N 2660 -370 2700 -370 {}
N 2700 -390 2700 -10 {}
C {lab_wire.sym} 2700 -200 0 1 {name=l111 lab=GR}
C {sky130_fd_pr/nfet_01v8.sym} 2680 20 0 0 {name=MNGR L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2660 20 0 0 {name=l112 lab=VBN}
C {lab_pin.sym} 2700 20 0 1 {name=l113 lab=VSS}
N 2700 50 2700 120 {}
T {unit sink} 2710 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 20 0 0 {name=MNRD L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 20 0 1 {name=l114 lab=VSS}
N 2920 50 2920 120 {}
N 2880 20 2880 -30 {}
N 2880 -30 2920 -30 {}
N 2920 -10 2920 -100 {}
C {lab_pin.sym} 2920 -100 0 1 {name=l115 lab=DR}
T {diode holds the replica
drain near the output level,
so its dibl matches} 2930 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3060 20 0 0 {name=MNRM L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3040 20 0 0 {name=l116 lab=DR}
C {lab_pin.sym} 3080 20 0 1 {name=l117 lab=VSS}
N 3080 50 3080 120 {}
C {sky130_fd_pr/pfet_01v8.sym} 3060 -420 0 0 {name=MPRM L=1 W=24 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3080 -420 0 1 {name=l118 lab=VDD}
N 3080 -500 3080 -450 {}
N 3040 -420 3040 -370 {}
N 3040 -370 3080 -370 {}
N 3080 -390 3080 -10 {}
C {lab_wire.sym} 3080 -200 0 1 {name=l119 lab=PM}
C {sky130_fd_pr/pfet_01v8.sym} 3220 -420 0 0 {name=MPRV L=1 W=24 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3200 -420 0 0 {name=l120 lab=PM}
C {lab_pin.sym} 3240 -420 0 1 {name=l121 lab=VDD}
N 3180 -500 3240 -500 {}
N 3240 -500 3240 -450 {}
N 3240 -390 3240 -340 {}
C {lab_pin.sym} 3240 -340 0 1 {name=l122 lab=VRP}
T {mirrors the replica current
into vrp against mn5, so
vrp settles where they match} 3250 -300 0 0 0.2 0.2 {}
