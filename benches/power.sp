power: supply current of the running stage, averaged over 20 cycles

.include benches/stage_load.inc
vsup vdd 0 {vdd}
vp1 p1_drv 0 pulse({vdd} 0 49.8n 0.2n 0.2n 49.8n 100n)
vp1e p1e_drv 0 pulse({vdd} 0 49.3n 0.2n 0.2n 50.3n 100n)
vp2 p2_drv 0 pulse(0 {vdd} 51.8n 0.2n 0.2n 45.3n 100n)
vp2e p2e_drv 0 pulse(0 {vdd} 51.8n 0.2n 0.2n 44.8n 100n)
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
