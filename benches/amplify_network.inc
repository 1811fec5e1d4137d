* the stage frozen in its amplify phase (P2 and P2E high), with a probe at the OTA outputs

xbias vdd 0 iref vbn vbp vcn vcp vrn vrp bias
iref vdd iref 10u
xcore vdd 0 sump sumn ocp ocn vbn vbp vcn vcp vrn vrp vcmfb ota_core
xcmfb vdd 0 otp otn vcmo vbn vcmfb p1 p2 cmfb

* probe: series sources from the core outputs, shunt currents into the network side
vprobep otp ocp dc 0 ac 0
vproben otn ocn dc 0 ac 0
iprobep 0 otp dc 0 ac 0
iproben 0 otn dc 0 ac 0

* INP side on SUMN, INN side on SUMP, as in the stage
xcsa sumn bsa sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xcfa sumn bfa sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xs1a vdd 0 inp bsa p1 switch_sample
xs2a vdd 0 inp bfa p1 switch_sample
xs3a vdd 0 vcmo bsa p2 switch_loop
xs4a vdd 0 bfa otp p2 switch_loop
xs5a vdd 0 sumn vcmi p1e switch_sample
xcsb sump bsb sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xcfb sump bfb sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xs1b vdd 0 inn bsb p1 switch_sample
xs2b vdd 0 inn bfb p1 switch_sample
xs3b vdd 0 vcmo bsb p2 switch_loop
xs4b vdd 0 bfb otn p2 switch_loop
xs5b vdd 0 sump vcmi p1e switch_sample
xs6 vdd 0 otp otn p1 switch_loop
xs7p vdd 0 otp outp p2 switch_loop
xs7n vdd 0 otn outn p2 switch_loop
cwbsa bsa 0 20f
cwbfa bfa 0 20f
cwbsb bsb 0 20f
cwbfb bfb 0 20f
cwsumn sumn 0 10f
cwsump sump 0 10f
cwotp otp 0 30f
cwotn otn 0 30f

* converter array with its switch closed
xarrp topp outp sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xarrn topn outn sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xsarp topp p2e vcmo 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=2 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
xsarn topn p2e vcmo 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=2 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
cwtopp topp 0 15f
cwtopn topn 0 15f

* sources and frozen phases
vsup vdd 0 {vdd}
rinp vinp inp 200
rinn vinn inn 200
vinp vinp 0 0.85
vinn vinn 0 0.85
vcmi_src vcmi_ref 0 0.4
rcmi vcmi_ref vcmi 50
vcmo_src vcmo_ref 0 0.85
rcmo vcmo_ref vcmo 20
vp1 p1 0 0
vp1e p1e 0 0
vp2 p2 0 {vdd}
vp2e p2e 0 {vdd}

* operating point only: the summing nodes and VCMFB float in this phase, so 1 Gohm paths
* set their DC levels, with corners far below the loops' crossings, and make no noise
rdcfa sumn otp 1g noisy=0
rdcsa sumn dcref 1g noisy=0
rdcfb sump otn 1g noisy=0
rdcsb sump dcref 1g noisy=0
vdcref dcref 0 -0.05
ecmset cmset 0 vol = 'v(vbn) + 10 * ((v(otp) + v(otn)) / 2 - 0.85)'
rcmset cmset vcmfb 1g noisy=0
