output_capacitance: capacitance at each ota_core output with its inputs at AC ground

xbias vdd 0 iref vbn vbp vbs vcn vcp vrn vrp bias
xcore vdd 0 inp inn outp outn vbn vbp vbs vcn vcp vrn vrp vcmfb vdd ota_core
iref vdd iref 10u
vsup vdd 0 {vdd}
vinp inp 0 0.4
vinn inn 0 0.4

* the outputs are held at the common mode and driven in antiphase; the sinks on VCMFB sit at
* the level of their VBN twins
voutp outp 0 dc 0.85 ac 0.5
voutn outn 0 dc 0.85 ac 0.5 180
ecmfb vcmfb 0 vol = 'v(vbn)'

.control
op
ac lin 1 100meg 100meg
let cp = abs(imag(i(voutp))) / (2 * pi * 100e6 * 0.5)
let cn = abs(imag(i(voutn))) / (2 * pi * 100e6 * 0.5)
echo "* output capacitance $&cp F at OUTP, $&cn F at OUTN"
.endc
.end
