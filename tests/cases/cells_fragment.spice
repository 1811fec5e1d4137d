* two cell fragments with kit transistors and a wire capacitor, written here for the listing's tests
.subckt ota_main VDD VSS INP
XM1 A INP VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
+ ad=1 as=1
XM2 B INP VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=1
CW1 A VSS 10f
.ends
.subckt boost_n VDD
XM1 A B VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
.ends
