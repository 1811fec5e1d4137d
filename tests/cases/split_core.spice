.subckt ota_core VDD VSS INP INN OUTP OUTN VBN VBP VCN VCP VRN VRP VCMFB VNW
X0 VDD VBP xmain_tail VDD sky130_fd_pr__pfet_01v8 ad=146.16 as=125.28 w=864 l=1 nf=108
X3 OUTN gp1 fp1 VNW sky130_fd_pr__pfet_01v8_lvt w=288 l=0.5 nf=24
X4 fp1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=528 l=1 nf=66
X9 OUTP gn2 fn2 VSS sky130_fd_pr__nfet_01v8 w=48 l=0.3 nf=8
C1 VDD xmain_tail 7.92194e-14
C2 VBP VDD 4.1644e-13
.ends ota_core
