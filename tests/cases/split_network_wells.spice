.subckt sc_network VDD VSS VNW INP INN OTP OTN OUTP OUTN SUMP SUMN VCMI VCMO P1 P1E P2
xs1a VDD VSS VNW INP BSA P1 switch_sample
.ends
