* a reduced core with one booster, hierarchical as the schematic is, written here for the loop breaker's tests
.subckt ota_main VDD VSS INP INN OUTP OUTN GN1 GN2 FN1 FN2
XM1 FN1 INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt L=0.5 W=80 nf=16
XM2 FN2 INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt L=0.5 W=80 nf=16
XM3 OUTN GN1 FN1 VSS sky130_fd_pr__nfet_01v8 L=0.3 W=24 nf=4
+ ad=1
XM4 OUTP GN2 FN2 VSS sky130_fd_pr__nfet_01v8 L=0.3 W=24 nf=4
CW1 OUTP VSS 20f m=1
.ends
.subckt boost_n VDD VSS INP INN OUTP OUTN VCM
XM2 FA INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=10 nf=2
XM3 FB INN TAIL VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=10 nf=2
XM13 PA OUTP CA VSS sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=3
XM14 PA OUTN CA VSS sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=3
XM15 VDD VCM CA VSS sky130_fd_pr__nfet_01v8 L=0.5 W=10 nf=5
XC1 OUTP VSS sky130_fd_pr__cap_mim_m3_1 W=3.5 L=3.5 MF=1
.ends
.subckt ota_core VDD VSS INP INN OUTP OUTN VRN
xmain VDD VSS INP INN OUTP OUTN GN1 GN2 FN1 FN2 ota_main
xboostn VDD VSS FN1 FN2 GN2 GN1 VRN boost_n
.ends
.subckt other A
XM1 A FN1 A A sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1
.ends
