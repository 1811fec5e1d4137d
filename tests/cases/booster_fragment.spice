* a booster fragment and an unrelated cell, written here for the loop breaker's tests
.subckt boost_n VDD VSS INP INN OUTP OUTN VCM
XM2 FA INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt L=0.5 W=10 nf=2
+ ad=1
XM3 FB INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt L=0.5 W=10 nf=2
XM13 PA OUTP CA VSS sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=3
XM14 PA OUTN CA VSS sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=3
C1 OUTP INP 1f
.ends
.subckt other A
XM1 A INP A A sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1
.ends
