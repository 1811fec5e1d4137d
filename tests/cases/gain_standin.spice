* linear single-pole stand-ins of ota_core and bias for the gain bench, written here as a known answer
.param gm_standin = 1m
.param r_standin = 31.62278meg
.subckt bias VDD VSS IREF VBN VBP VBS VCN VCP VRN VRP
vbn VBN VSS 0.7
vbp VBP VSS 0.6
vbs VBS VSS 0.6
vcn VCN VSS 0.9
vcp VCP VSS 0.8
vrn VRN VSS 1.0
vrp VRP VSS 0.8
rref IREF VSS 10k
.ends
.subckt ota_core VDD VSS INP INN OUTP OUTN VBN VBP VBS VCN VCP VRN VRP VCMFB VNW
gp VSS OUTP cur = 'gm_standin / 2 * (v(INP) - v(INN)) - 1m * (v(VCMFB) - 0.7)'
gn VSS OUTN cur = '-gm_standin / 2 * (v(INP) - v(INN)) - 1m * (v(VCMFB) - 0.7)'
rp OUTP mid 'r_standin'
rn OUTN mid 'r_standin'
vmid mid VSS 0.85
cp OUTP VSS 0.5p
cn OUTN VSS 0.5p
* the drain nodes that the bench starts near their level
rfp1 FP1 VSS 1g
rfp2 FP2 VSS 1g
.ends
