.subckt maisa VDD VSS INP INN OUTP OUTN VCMI VCMO IREF P1 P1E P2
xbias VDD VSS IREF VBN VBP VBS VCN VCP VRN VRP bias
xota VDD VSS SUMP SUMN OTP OTN VBN VBP VBS VCN VCP VRN VRP VCMFB VNWO ota_core
xwello VDD VSS VNWO well_filter
xcmfb VDD VSS OTP OTN VCMO VBN VCMFB P1 P2 cmfb
xnet VDD VSS INP INN OTP OTN OUTP OUTN SUMP SUMN VCMI VCMO P1 P1E P2 sc_network
.ends
