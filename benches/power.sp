power: supply current of the running stage, averaged over 20 cycles

.include benches/stage_load.inc
vsup vdd 0 {vdd}
.include benches/clocks.inc
vinp vinp 0 pulse(0.65 1.05 70n 1n 1n 99n 200n)
vinn vinn 0 pulse(1.05 0.65 70n 1n 1n 99n 200n)

.control
set wr_singlescale
set wr_vecnames
tran 0.1n 2.3u
let supply_current = -i(vsup)
wrdata power.dat v(p2_drv) v(vdd) supply_current
.endc
.end
