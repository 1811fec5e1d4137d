* the same reduced core, flat as an extraction writes it, with renumbered devices, one device
* split into two and one drain and source exchanged, written here for the loop breaker's tests
.subckt ota_core VDD VSS INP INN OUTP OUTN VRN
X0 FN1 INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5
X1 FN2 INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5
X2 FN1 GN1 OUTN VSS sky130_fd_pr__nfet_01v8 w=24 l=0.3
X3 OUTP GN2 FN2 VSS sky130_fd_pr__nfet_01v8 w=24 l=0.3
X4 xboostn_FA FN1 xboostn_TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5
X5 xboostn_FA FN1 xboostn_TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5
X6 xboostn_FB FN2 xboostn_TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5
X7 xboostn_PA GN2 xboostn_CA VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5
X8 xboostn_CA GN1 xboostn_PA VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5
X9 VDD VRN xboostn_CA VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5
X10 GN2 VSS sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
C0 FN1 VSS 3.1f
C1 GN1 FN1 0.4f
.ends
