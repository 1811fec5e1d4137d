* the stage's network frozen in its amplify phase, with each sampling capacitor's bottom plate
* on its own drive, so that a differential step reaches the summing nodes as in P2

xbias vdd 0 iref vbn vbp vbs vcn vcp vrn vrp bias
xcore vdd 0 sump sumn ocp ocn vbn vbp vbs vcn vcp vrn vrp vcmfb vnwo ota_core
xwello vdd 0 vnwo well_filter
xwells vdd 0 vnws well_filter
xcmfb vdd 0 otp otn vcmo vbn vcmfb p1 p2 cmfb

* Tian probe at the core outputs, silent in the transient
vprobep otp ocp dc 0 ac 0
vproben otn ocn dc 0 ac 0
iprobep 0 otp dc 0 ac 0
iproben 0 otn dc 0 ac 0

* INP side, as in sc_network
xcsa sumn bsa sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xcfa sumn bfa sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xs1a vdd 0 vnws inp bsa p1 switch_sample
xs2a vdd 0 vnws inp bfa p1 switch_sample
xs3a vdd 0 vnws drivea bsa p2 switch_loop
xs4a vdd 0 vnws bfa otp p2 switch_loop
xs5a vdd 0 vnws sumn vcmi p1e switch_sample

* INN side
xcsb sump bsb sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xcfb sump bfb sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xs1b vdd 0 vnws inn bsb p1 switch_sample
xs2b vdd 0 vnws inn bfb p1 switch_sample
xs3b vdd 0 vnws driveb bsb p2 switch_loop
xs4b vdd 0 vnws bfb otn p2 switch_loop
xs5b vdd 0 vnws sump vcmi p1e switch_sample

* output short and the converter's switches
xs6 vdd 0 vnws otp otn p1 switch_loop
xs7p vdd 0 vnws otp outp p2 switch_loop
xs7n vdd 0 vnws otn outn p2 switch_loop

* wire estimates of sc_network
cwbsa bsa 0 20f
cwbfa bfa 0 20f
cwbsb bsb 0 20f
cwbfb bfb 0 20f
cwsumn sumn 0 10f
cwsump sump 0 10f
cwotp otp 0 30f
cwotn otn 0 30f

.include benches/converter.inc
.include benches/sources.inc

* the PMOS drain nodes start near their level, VDD less V_DSsat and the sources' margin
.nodeset v(xcore.fp1)={vdd - 0.17} v(xcore.fp2)={vdd - 0.17}

* the phases are frozen, so the switch cells' gate reservoirs would float; 1 Mohm to VDD
* holds each at the level that the refill leaves; it is noiseless, and the reservoir sits at
* AC ground through it below 40 kHz and through its own capacitance above
rkeepn1a xs1a.reservoir_n vdd 1meg noisy=0
rkeepp1a xs1a.reservoir_p vdd 1meg noisy=0
rkeepn2a xs2a.reservoir_n vdd 1meg noisy=0
rkeepp2a xs2a.reservoir_p vdd 1meg noisy=0
rkeepn3a xs3a.reservoir_n vdd 1meg noisy=0
rkeepp3a xs3a.reservoir_p vdd 1meg noisy=0
rkeepn4a xs4a.reservoir_n vdd 1meg noisy=0
rkeepp4a xs4a.reservoir_p vdd 1meg noisy=0
rkeepn5a xs5a.reservoir_n vdd 1meg noisy=0
rkeepp5a xs5a.reservoir_p vdd 1meg noisy=0
rkeepn1b xs1b.reservoir_n vdd 1meg noisy=0
rkeepp1b xs1b.reservoir_p vdd 1meg noisy=0
rkeepn2b xs2b.reservoir_n vdd 1meg noisy=0
rkeepp2b xs2b.reservoir_p vdd 1meg noisy=0
rkeepn3b xs3b.reservoir_n vdd 1meg noisy=0
rkeepp3b xs3b.reservoir_p vdd 1meg noisy=0
rkeepn4b xs4b.reservoir_n vdd 1meg noisy=0
rkeepp4b xs4b.reservoir_p vdd 1meg noisy=0
rkeepn5b xs5b.reservoir_n vdd 1meg noisy=0
rkeepp5b xs5b.reservoir_p vdd 1meg noisy=0
rkeepn6 xs6.reservoir_n vdd 1meg noisy=0
rkeepp6 xs6.reservoir_p vdd 1meg noisy=0
rkeepn7p xs7p.reservoir_n vdd 1meg noisy=0
rkeepp7p xs7p.reservoir_p vdd 1meg noisy=0
rkeepn7n xs7n.reservoir_n vdd 1meg noisy=0
rkeepp7n xs7n.reservoir_p vdd 1meg noisy=0
vinp vinp 0 0.85
vinn vinn 0 0.85
vp1 p1 0 0
vp1e p1e 0 0
vp2 p2 0 {vdd}
vp2e p2e 0 {vdd}

* bottom-plate drives through the 20 ohm of the VCMO reference
rdrivea drivea_src drivea 20
rdriveb driveb_src driveb 20

* operating point only: 1 Gohm paths set the summing nodes, as in amplify_network.inc, but
* their far ends follow the bottom-plate drives, so that no current flows through them once
* the output has settled at any level; with fixed ends the full-scale output drifts by
* 0.8 uV/ns, which looks like a settling tail. The operating point sits at +FS, so that the
* CMFB capacitors hold the charge of a full-scale output at the 0.85 V common mode; from a
* zero output the common mode sags by 60 mV at full scale, because no refresh phase comes
rdcfa sumn otp 1g noisy=0
rdcsa sumn dcrefa 1g noisy=0
rdcfb sump otn 1g noisy=0
rdcsb sump dcrefb 1g noisy=0
edcrefa dcrefa 0 vol = 'v(drivea_src) - 0.9'
edcrefb dcrefb 0 vol = 'v(driveb_src) - 0.9'
ecmset cmset 0 vol = 'v(vbn) + 10 * ((v(otp) + v(otn)) / 2 - 0.85)'
rcmset cmset vcmfb 1g noisy=0
