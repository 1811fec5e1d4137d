gain: ota_core open loop at 1 Hz, read at the core's own pins, at the centre and both ends of the swing

xbias vdd 0 iref vbn vbp vbs vcn vcp vrn vrp bias
iref vdd iref 10u
vsup vdd 0 {vdd}
vac acin 0 dc 0 ac 1

* each output is held at its level through 1e11 H, a short at DC and 6e11 ohm at 1 Hz; the inputs and
* VCMFB follow the inductor currents, so the core itself carries the operating point and no high-gain
* servo has to converge
.subckt gain_fixture outp outn vdd vbn vbp vbs vcn vcp vrn vrp acin level=0
xcore vdd 0 inp inn outp outn vbn vbp vbs vcn vcp vrn vrp vcmfb vdd ota_core
cloadp outp 0 2.2p
cloadn outn 0 2.2p
lholdp outp holdp 1e11
lholdn outn holdn 1e11
vholdp holdp 0 '0.85 + level / 2'
vholdn holdn 0 '0.85 - level / 2'
edm inp inn vol = '-1e5 * (i(vholdp) - i(vholdn)) + v(acin)'
ecm inn 0 vol = '0.4 - 0.5 * v(inp, inn)'
egcm vcmfb 0 vol = 'v(vbn) + 1e4 * (i(vholdp) + i(vholdn))'
.ends
xcentre outp0 outn0 vdd vbn vbp vbs vcn vcp vrn vrp acin gain_fixture level=0
xhigh outp1 outn1 vdd vbn vbp vbs vcn vcp vrn vrp acin gain_fixture level=0.8
xlow outp2 outn2 vdd vbn vbp vbs vcn vcp vrn vrp acin gain_fixture level=-0.8

* the PMOS drain nodes start near their level, VDD less V_DSsat and the sources' margin, and gmin is
* a tenth of ngspice's: without them the operating point can fail at ff_cold, tt or ss_cold
.option gmin=1e-13
.nodeset v(xcentre.xcore.fp1)={vdd - 0.17} v(xcentre.xcore.fp2)={vdd - 0.17} v(xhigh.xcore.fp1)={vdd - 0.17}
+ v(xhigh.xcore.fp2)={vdd - 0.17} v(xlow.xcore.fp1)={vdd - 0.17} v(xlow.xcore.fp2)={vdd - 0.17}

.control
op
let held_currents = vector(4) * 0 - 1
let held_currents[0] = abs(i(v.xcentre.vholdp))
let held_currents[1] = abs(i(v.xhigh.vholdp))
let held_currents[2] = abs(i(v.xhigh.vholdn))
let held_currents[3] = abs(i(v.xlow.vholdp))
let largest = vecmax(held_currents)
if vecmin(held_currents) < 0
  echo "* the holding inductor currents were not computed"
else
  echo "* largest current into a holding inductor $&largest A"
end
ac lin 1 1 1
let centre = db((v(outp0) - v(outn0)) / (v(xcentre.inp) - v(xcentre.inn)))
let high = db((v(outp1) - v(outn1)) / (v(xhigh.inp) - v(xhigh.inn)))
let low = db((v(outp2) - v(outn2)) / (v(xlow.inp) - v(xlow.inn)))
echo "* gain $&centre dB at vod 0 V, $&high dB at +0.8 V, $&low dB at -0.8 V"
* a reading that could not be computed (no operating point, no AC solution) keeps its 1e6 dB start
let readings = vector(3) * 0 + 1e6
let readings[0] = centre
let readings[1] = high
let readings[2] = low
if vecmax(readings) > 1000
  echo "error: a gain was not computed, so dc_db is not printed"
else
  let worst = vecmin(readings)
  echo "dc_db = $&worst"
end
.endc
.end
