* the stage with its sources and the converter's array; supply, clocks and input come from the deck

.include spice/maisa.spice
.include spice/sc_network.spice
xdut vdd 0 inp inn outp outn vcmi vcmo iref p1 p1e p2 maisa

.include benches/sources.inc

* the PMOS drain nodes start near their level, VDD less V_DSsat and the sources' margin
.nodeset v(xdut.xota.fp1)={vdd - 0.17} v(xdut.xota.fp2)={vdd - 0.17}

* the switch cells' gate reservoirs float while their phase holds them, which stops the
* operating point; 1e12 ohm to VDD from each, a time constant of seconds, gives them
* the level that the refill leaves
rkeepn1a xdut.xnet.xs1a.reservoir_n vdd 1e12 noisy=0
rkeepp1a xdut.xnet.xs1a.reservoir_p vdd 1e12 noisy=0
rkeepn2a xdut.xnet.xs2a.reservoir_n vdd 1e12 noisy=0
rkeepp2a xdut.xnet.xs2a.reservoir_p vdd 1e12 noisy=0
rkeepn3a xdut.xnet.xs3a.reservoir_n vdd 1e12 noisy=0
rkeepp3a xdut.xnet.xs3a.reservoir_p vdd 1e12 noisy=0
rkeepn4a xdut.xnet.xs4a.reservoir_n vdd 1e12 noisy=0
rkeepp4a xdut.xnet.xs4a.reservoir_p vdd 1e12 noisy=0
rkeepn5a xdut.xnet.xs5a.reservoir_n vdd 1e12 noisy=0
rkeepp5a xdut.xnet.xs5a.reservoir_p vdd 1e12 noisy=0
rkeepn1b xdut.xnet.xs1b.reservoir_n vdd 1e12 noisy=0
rkeepp1b xdut.xnet.xs1b.reservoir_p vdd 1e12 noisy=0
rkeepn2b xdut.xnet.xs2b.reservoir_n vdd 1e12 noisy=0
rkeepp2b xdut.xnet.xs2b.reservoir_p vdd 1e12 noisy=0
rkeepn3b xdut.xnet.xs3b.reservoir_n vdd 1e12 noisy=0
rkeepp3b xdut.xnet.xs3b.reservoir_p vdd 1e12 noisy=0
rkeepn4b xdut.xnet.xs4b.reservoir_n vdd 1e12 noisy=0
rkeepp4b xdut.xnet.xs4b.reservoir_p vdd 1e12 noisy=0
rkeepn5b xdut.xnet.xs5b.reservoir_n vdd 1e12 noisy=0
rkeepp5b xdut.xnet.xs5b.reservoir_p vdd 1e12 noisy=0
rkeepn6 xdut.xnet.xs6.reservoir_n vdd 1e12 noisy=0
rkeepp6 xdut.xnet.xs6.reservoir_p vdd 1e12 noisy=0
rkeepn7p xdut.xnet.xs7p.reservoir_n vdd 1e12 noisy=0
rkeepp7p xdut.xnet.xs7p.reservoir_p vdd 1e12 noisy=0
rkeepn7n xdut.xnet.xs7n.reservoir_n vdd 1e12 noisy=0
rkeepp7n xdut.xnet.xs7n.reservoir_p vdd 1e12 noisy=0

* clock drivers
rp1 p1_drv p1 100
rp1e p1e_drv p1e 100
rp2 p2_drv p2 100
rp2e p2e_drv p2e 100

* the converter's array is never reset: it keeps the previous sample through P1
.include benches/converter.inc

* differential input at the source
bvin vin 0 v = v(vinp) - v(vinn)

* operating point only: VCMFB has no DC path in either phase, so 1 Gohm ties it to the level that the
* switched-capacitor loop holds (VBN plus the output common mode less VCMO); 0.5 ms time constant
ecmdc cmdc 0 vol = 'v(xdut.vbn) + (v(xdut.otp) + v(xdut.otn)) / 2 - v(vcmo)'
rcmdc cmdc xdut.vcmfb 1g noisy=0
