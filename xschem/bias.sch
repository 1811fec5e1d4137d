v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=IREF}
C {opin.sym} -400 120 0 0 {name=p4 lab=VBN}
C {opin.sym} -400 160 0 0 {name=p5 lab=VBP}
C {opin.sym} -400 200 0 0 {name=p6 lab=VCN}
C {opin.sym} -400 240 0 0 {name=p7 lab=VCP}
C {opin.sym} -400 280 0 0 {name=p8 lab=VRN}
C {opin.sym} -400 320 0 0 {name=p9 lab=VRP}
T {typed out by typeout.py from its device table} -400 380 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=NC1}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l4 lab=IREF}
T {unit reference sink, runs at the sinks' own drain level} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MN2 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l5 lab=IREF}
C {lab_pin.sym} 620 30 0 1 {name=l6 lab=NC1}
C {lab_pin.sym} 620 0 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 580 0 0 0 {name=l8 lab=VCN}
T {reference cascode, same as the vcn replica} 660 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MNST L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l9 lab=IREF}
C {lab_pin.sym} 1220 30 0 1 {name=l10 lab=VCN}
C {lab_pin.sym} 1220 0 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 1180 0 0 0 {name=l12 lab=IREF}
T {start-up, lifts vcn if iref has no path, vgs=0 in operation} 1260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 0 0 0 {name=MNB L=1 W=60 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l13 lab=NBD}
C {lab_pin.sym} 1820 30 0 1 {name=l14 lab=SN}
C {lab_pin.sym} 1820 0 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1780 0 0 0 {name=l16 lab=VBN}
T {weak-inversion follower, sn = vbn - vgs tracks vdsat + 0.1 v} 1860 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 240 0 0 {name=MNBC L=0.5 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 20 270 0 1 {name=l18 lab=NBD}
C {lab_pin.sym} 20 240 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} -20 240 0 0 {name=l20 lab=VCN}
T {cascode, keeps vdd edges off vbn through the follower} 60 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 240 0 0 {name=MNS L=1 W=12 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 210 0 1 {name=l21 lab=SN}
C {lab_pin.sym} 620 270 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 620 240 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 580 240 0 0 {name=l24 lab=VBN}
T {three unit sinks under sn} 660 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 240 0 0 {name=MNRC L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 210 0 1 {name=l25 lab=VCN}
C {lab_pin.sym} 1220 270 0 1 {name=l26 lab=SN}
C {lab_pin.sym} 1220 240 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 1180 240 0 0 {name=l28 lab=VCN}
T {vcn replica, 10 ua at 2.5 ua/um} 1260 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 240 0 0 {name=MNRR L=0.3 W=2.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 210 0 1 {name=l29 lab=VRN}
C {lab_pin.sym} 1820 270 0 1 {name=l30 lab=SN}
C {lab_pin.sym} 1820 240 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1780 240 0 0 {name=l32 lab=VRN}
T {vrn replica, main cascode density 4.6 ua/um} 1860 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=MPFC L=1 W=24 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 20 510 0 1 {name=l34 lab=VCN}
C {lab_pin.sym} 20 480 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} -20 480 0 0 {name=l36 lab=VBP}
T {unit source into the vcn replica} 60 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 480 0 0 {name=MPFR L=1 W=24 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 450 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 620 510 0 1 {name=l38 lab=VRN}
C {lab_pin.sym} 620 480 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 580 480 0 0 {name=l40 lab=VBP}
T {unit source into the vrn replica} 660 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 480 0 0 {name=MP1 L=1 W=24 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 450 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 1220 510 0 1 {name=l42 lab=PC1}
C {lab_pin.sym} 1220 480 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 1180 480 0 0 {name=l44 lab=VBP}
T {unit reference source, runs at the sources' own drain level} 1260 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 480 0 0 {name=MP2 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 450 0 1 {name=l45 lab=PC1}
C {lab_pin.sym} 1820 510 0 1 {name=l46 lab=VBP}
C {lab_pin.sym} 1820 480 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 1780 480 0 0 {name=l48 lab=VCP}
T {reference cascode, same as the vcp replica} 1860 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 720 0 0 {name=MN3 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l49 lab=N3D}
C {lab_pin.sym} 20 750 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 20 720 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} -20 720 0 0 {name=l52 lab=VBN}
T {unit sink feeding the pmos reference} 60 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 720 0 0 {name=MN3C L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 690 0 1 {name=l53 lab=VBP}
C {lab_pin.sym} 620 750 0 1 {name=l54 lab=N3D}
C {lab_pin.sym} 620 720 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 580 720 0 0 {name=l56 lab=VCN}
T {cascode, removes 5 % clm error of mn3} 660 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 720 0 0 {name=MPB L=1 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 690 0 1 {name=l57 lab=SP}
C {lab_pin.sym} 1220 750 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 1220 720 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 1180 720 0 0 {name=l60 lab=GP}
T {moderate-inversion follower, sp tracks vdd - vdsat - 55 to 80 mv} 1260 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 720 0 0 {name=MPS L=1 W=72 nf=9 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 690 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 1820 750 0 1 {name=l62 lab=SP}
C {lab_pin.sym} 1820 720 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 1780 720 0 0 {name=l64 lab=VBP}
T {three unit sources over sp} 1860 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 960 0 0 {name=MPRC L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l65 lab=SP}
C {lab_pin.sym} 20 990 0 1 {name=l66 lab=VCP}
C {lab_pin.sym} 20 960 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} -20 960 0 0 {name=l68 lab=VCP}
T {vcp replica, 10 ua at 1.25 ua/um} 60 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 960 0 0 {name=MPRR L=0.5 W=18 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 930 0 1 {name=l69 lab=SP}
C {lab_pin.sym} 620 990 0 1 {name=l70 lab=VRP}
C {lab_pin.sym} 620 960 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 580 960 0 0 {name=l72 lab=VRP}
T {vrp replica, 0.6 ua/um against the cascode 0.76, lifts fp to sp} 660 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 960 0 0 {name=MPG L=2.7 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 930 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 1220 990 0 1 {name=l74 lab=GP}
C {lab_pin.sym} 1220 960 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 1180 960 0 0 {name=l76 lab=GP}
T {long diode, sets the follower gate, l trims sp} 1260 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 960 0 0 {name=MNFG L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 930 0 1 {name=l77 lab=GP}
C {lab_pin.sym} 1820 990 0 1 {name=l78 lab=VSS}
C {lab_pin.sym} 1820 960 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1780 960 0 0 {name=l80 lab=VBN}
T {unit sink for mpg} 1860 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MNW L=1 W=12 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l81 lab=GW}
C {lab_pin.sym} 20 1230 0 1 {name=l82 lab=VSS}
C {lab_pin.sym} 20 1200 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} -20 1200 0 0 {name=l84 lab=GW}
T {third-density diode, vdsat 72 mv at ss_cold} 60 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1200 0 0 {name=MPFW L=1 W=24 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1170 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 620 1230 0 1 {name=l86 lab=GW}
C {lab_pin.sym} 620 1200 0 1 {name=l87 lab=VDD}
C {lab_pin.sym} 580 1200 0 0 {name=l88 lab=VBP}
T {unit source into mnw} 660 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=MN4 L=1 W=12 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l89 lab=VCP}
C {lab_pin.sym} 1220 1230 0 1 {name=l90 lab=VSS}
C {lab_pin.sym} 1220 1200 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 1180 1200 0 0 {name=l92 lab=GW}
T {low-vdsat sink, vcp falls to 0.25 v at ss_cold 1.65 v} 1260 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1200 0 0 {name=MN5 L=1 W=12 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 1 {name=l93 lab=VRP}
C {lab_pin.sym} 1820 1230 0 1 {name=l94 lab=VSS}
C {lab_pin.sym} 1820 1200 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1780 1200 0 0 {name=l96 lab=GW}
T {low-vdsat sink for the vrp replica} 1860 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1440 0 0 {name=R1 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1410 0 1 {name=l97 lab=IREF}
C {lab_pin.sym} 0 1470 0 1 {name=l98 lab=VBN}
C {lab_pin.sym} -20 1440 0 0 {name=l99 lab=VSS}
T {5 kohm, no dc current, splits iref from the vbn line} 60 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1440 0 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 1410 0 1 {name=l100 lab=VBN}
C {lab_pin.sym} 600 1470 0 1 {name=l101 lab=VSS}
T {1 pf decoupling to the rail of its devices} 660 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1440 0 0 {name=C2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 1410 0 1 {name=l102 lab=VCN}
C {lab_pin.sym} 1200 1470 0 1 {name=l103 lab=VSS}
T {1 pf decoupling to the rail of its devices} 1260 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1440 0 0 {name=C3 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 1410 0 1 {name=l104 lab=VRN}
C {lab_pin.sym} 1800 1470 0 1 {name=l105 lab=VSS}
T {1 pf decoupling to the rail of its devices} 1860 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1680 0 0 {name=C4 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1650 0 1 {name=l106 lab=VBP}
C {lab_pin.sym} 0 1710 0 1 {name=l107 lab=VDD}
T {1 pf decoupling to the rail of its devices} 60 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1680 0 0 {name=C5 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 1650 0 1 {name=l108 lab=VCP}
C {lab_pin.sym} 600 1710 0 1 {name=l109 lab=VDD}
T {1 pf decoupling to the rail of its devices} 660 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1680 0 0 {name=C6 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 1650 0 1 {name=l110 lab=VRP}
C {lab_pin.sym} 1200 1710 0 1 {name=l111 lab=VDD}
T {1 pf decoupling to the rail of its devices} 1260 1720 0 0 0.2 0.2 {}
C {capa.sym} 0 2020 0 0 {name=CW1 m=1 value=20f lvs_ignore=open}
C {lab_pin.sym} 0 1990 0 1 {name=l112 lab=VBN}
C {lab_pin.sym} 0 2050 0 1 {name=l113 lab=VSS}
C {capa.sym} 200 2020 0 0 {name=CW2 m=1 value=20f lvs_ignore=open}
C {lab_pin.sym} 200 1990 0 1 {name=l114 lab=VBP}
C {lab_pin.sym} 200 2050 0 1 {name=l115 lab=VSS}
C {capa.sym} 400 2020 0 0 {name=CW3 m=1 value=20f lvs_ignore=open}
C {lab_pin.sym} 400 1990 0 1 {name=l116 lab=VCN}
C {lab_pin.sym} 400 2050 0 1 {name=l117 lab=VSS}
C {capa.sym} 600 2020 0 0 {name=CW4 m=1 value=20f lvs_ignore=open}
C {lab_pin.sym} 600 1990 0 1 {name=l118 lab=VCP}
C {lab_pin.sym} 600 2050 0 1 {name=l119 lab=VSS}
C {capa.sym} 800 2020 0 0 {name=CW5 m=1 value=20f lvs_ignore=open}
C {lab_pin.sym} 800 1990 0 1 {name=l120 lab=VRN}
C {lab_pin.sym} 800 2050 0 1 {name=l121 lab=VSS}
C {capa.sym} 1000 2020 0 0 {name=CW6 m=1 value=20f lvs_ignore=open}
C {lab_pin.sym} 1000 1990 0 1 {name=l122 lab=VRP}
C {lab_pin.sym} 1000 2050 0 1 {name=l123 lab=VSS}
T {wire estimates, absent from the lvs netlist} 0 2080 0 0 0.2 0.2 {}
