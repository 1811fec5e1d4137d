* the stage with its sources and the converter's array; supply, clocks and input come from the deck

.include spice/maisa.spice
.include spice/sc_network.spice
xdut vdd 0 inp inn outp outn vcmi vcmo iref p1 p1e p2 maisa

.include benches/sources.inc

* the switch cells' gate reservoirs float while their phase holds them, which stops the
* operating point at the cold corners; 1e12 ohm from every node gives them a DC level
* with a time constant of seconds
.option rshunt=1e12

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
