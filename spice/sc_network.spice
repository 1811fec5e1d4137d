* sc_network: the stage's flip-around capacitors, their switches and the estimated wire loads

.subckt sc_network VDD VSS VNW INP INN OTP OTN OUTP OUTN SUMP SUMN VCMI VCMO P1 P1E P2
* INP side: charge on SUMN, flipped onto OTP
xcsa SUMN BSA sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xcfa SUMN BFA sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xs1a VDD VSS VNW INP BSA P1 switch_sample
xs2a VDD VSS VNW INP BFA P1 switch_sample
xs3a VDD VSS VNW VCMO BSA P2 switch_loop
xs4a VDD VSS VNW BFA OTP P2 switch_loop
xs5a VDD VSS VNW SUMN VCMI P1E switch_sample

* INN side: charge on SUMP, flipped onto OTN
xcsb SUMP BSB sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xcfb SUMP BFB sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xs1b VDD VSS VNW INN BSB P1 switch_sample
xs2b VDD VSS VNW INN BFB P1 switch_sample
xs3b VDD VSS VNW VCMO BSB P2 switch_loop
xs4b VDD VSS VNW BFB OTN P2 switch_loop
xs5b VDD VSS VNW SUMP VCMI P1E switch_sample

* outputs shorted in P1, to the converter in P2
xs6 VDD VSS VNW OTP OTN P1 switch_loop
xs7p VDD VSS VNW OTP OUTP P2 switch_loop
xs7n VDD VSS VNW OTN OUTN P2 switch_loop

* wire estimates, metal3 bottom plates to substrate
cwbsa BSA VSS 20f
cwbfa BFA VSS 20f
cwbsb BSB VSS 20f
cwbfb BFB VSS 20f
cwsumn SUMN VSS 10f
cwsump SUMP VSS 10f
cwotp OTP VSS 30f
cwotn OTN VSS 30f
.ends
