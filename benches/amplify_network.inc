* the stage frozen in its amplify phase (P2 and P2E high), with a probe at the OTA outputs

.include spice/sc_network.spice

xbias vdd 0 iref vbn vbp vbs vcn vcp vrn vrp bias
xcore vdd 0 sump sumn ocp ocn vbn vbp vbs vcn vcp vrn vrp vcmfb vnwo ota_core
xwello vdd 0 vnwo well_filter
xwells vdd 0 vnws well_filter
xcmfb vdd 0 otp otn vcmo vbn vcmfb p1 p2 cmfb

* probe: series sources from the core outputs, shunt currents into the network side
vprobep otp ocp dc 0 ac 0
vproben otn ocn dc 0 ac 0
iprobep 0 otp dc 0 ac 0
iproben 0 otn dc 0 ac 0

* the stage's own network, with its OTP and OTN on the network side of the probe
xnet vdd 0 vnws inp inn otp otn outp outn sump sumn vcmi vcmo p1 p1e p2 sc_network

* converter array with its switch closed
.include benches/converter.inc

* sources and frozen phases
.include benches/sources.inc

* the PMOS drain nodes start near their level, VDD less V_DSsat and the sources' margin
.nodeset v(xcore.fp1)={vdd - 0.17} v(xcore.fp2)={vdd - 0.17}

* the phases are frozen, so the switch cells' gate reservoirs would float; 1 Mohm to VDD
* holds each at the level that the refill leaves; it is noiseless, and the reservoir sits at
* AC ground through it below 40 kHz and through its own capacitance above
rkeepn1a xnet.xs1a.reservoir_n vdd 1meg noisy=0
rkeepp1a xnet.xs1a.reservoir_p vdd 1meg noisy=0
rkeepn2a xnet.xs2a.reservoir_n vdd 1meg noisy=0
rkeepp2a xnet.xs2a.reservoir_p vdd 1meg noisy=0
rkeepn3a xnet.xs3a.reservoir_n vdd 1meg noisy=0
rkeepp3a xnet.xs3a.reservoir_p vdd 1meg noisy=0
rkeepn4a xnet.xs4a.reservoir_n vdd 1meg noisy=0
rkeepp4a xnet.xs4a.reservoir_p vdd 1meg noisy=0
rkeepn5a xnet.xs5a.reservoir_n vdd 1meg noisy=0
rkeepp5a xnet.xs5a.reservoir_p vdd 1meg noisy=0
rkeepn1b xnet.xs1b.reservoir_n vdd 1meg noisy=0
rkeepp1b xnet.xs1b.reservoir_p vdd 1meg noisy=0
rkeepn2b xnet.xs2b.reservoir_n vdd 1meg noisy=0
rkeepp2b xnet.xs2b.reservoir_p vdd 1meg noisy=0
rkeepn3b xnet.xs3b.reservoir_n vdd 1meg noisy=0
rkeepp3b xnet.xs3b.reservoir_p vdd 1meg noisy=0
rkeepn4b xnet.xs4b.reservoir_n vdd 1meg noisy=0
rkeepp4b xnet.xs4b.reservoir_p vdd 1meg noisy=0
rkeepn5b xnet.xs5b.reservoir_n vdd 1meg noisy=0
rkeepp5b xnet.xs5b.reservoir_p vdd 1meg noisy=0
rkeepn6 xnet.xs6.reservoir_n vdd 1meg noisy=0
rkeepp6 xnet.xs6.reservoir_p vdd 1meg noisy=0
rkeepn7p xnet.xs7p.reservoir_n vdd 1meg noisy=0
rkeepp7p xnet.xs7p.reservoir_p vdd 1meg noisy=0
rkeepn7n xnet.xs7n.reservoir_n vdd 1meg noisy=0
rkeepp7n xnet.xs7n.reservoir_p vdd 1meg noisy=0
vsup vdd 0 {vdd}
vinp vinp 0 0.85
vinn vinn 0 0.85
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
