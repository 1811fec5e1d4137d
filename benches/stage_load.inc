* the stage with its sources and the converter's array; supply, clocks and input come from the deck

.include spice/maisa.spice
xdut vdd 0 inp inn outp outn vcmi vcmo iref p1 p1e p2 maisa

* 200 ohm signal source
rinp vinp inp 200
rinn vinn inn 200

* references and IREF
vcmi_src vcmi_ref 0 0.4
rcmi vcmi_ref vcmi 50
vcmo_src vcmo_ref 0 0.85
rcmo vcmo_ref vcmo 20
iref vdd iref 10u

* clock drivers
rp1 p1_drv p1 100
rp1e p1e_drv p1e 100
rp2 p2_drv p2 100
rp2e p2e_drv p2e 100

* converter array, no reset between samples; its fixed-potential switch is an NMOS driven by P2E itself,
* so the converter samples as P2E starts to fall
xarrp topp outp sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xarrn topn outn sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xsarp topp p2e vcmo 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=2 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
xsarn topn p2e vcmo 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=2 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
cwtopp topp 0 15f
cwtopn topn 0 15f

* differential input at the source
bvin vin 0 v = v(vinp) - v(vinn)

* operating point only: VCMFB has no DC path in either phase, so 1 Gohm ties it to the level that the
* switched-capacitor loop holds (VBN plus the output common mode less VCMO); 0.5 ms time constant
ecmdc cmdc 0 vol = 'v(xdut.vbn) + (v(xdut.otp) + v(xdut.otn)) / 2 - v(vcmo)'
rcmdc cmdc xdut.vcmfb 1g noisy=0
