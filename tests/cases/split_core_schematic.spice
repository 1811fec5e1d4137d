.subckt ota_main VDD VSS VBP OUTN GP1 FP1 VNW
XMT TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=864 nf=108
XM7 FP1 VBP VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=528 nf=66
XM5 OUTN GP1 FP1 VNW sky130_fd_pr__pfet_01v8_lvt L=0.5 W=288 nf=24
CW1 OUTN VSS 20f m=1
.ends
.subckt ota_core VDD VSS INP INN OUTP OUTN VBN VBP VCN VCP VRN VRP VCMFB VNW
xmain VDD VSS VBP OUTN gp1 fp1 VNW ota_main
.ends
