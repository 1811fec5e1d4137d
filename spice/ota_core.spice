* ota_core: main folded cascode with its two boosters, the block that is drawn

.subckt ota_core VDD VSS INP INN OUTP OUTN VBN VBP VBS VCN VCP VRN VRP VCMFB VNW
xmain VDD VSS INP INN OUTP OUTN VBN VBP VCMFB GN1 GN2 GP1 GP2 FN1 FN2 FP1 FP2 VNW VBS ota_main

* side 1 folds into OUTN, so each booster drives side 1 from its OUTN
xboostn VDD VSS FN1 FN2 GN2 GN1 VRN VBN VBP VCN VCP boost_n
xboostp VDD VSS FP1 FP2 GP2 GP1 VRP VBN VBP VCN VCP VBS boost_p
.ends
