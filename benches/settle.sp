settle: full-scale step from -FS to +FS, held sample against the same input held for 1 us

.include benches/stage_load.inc
vdd vdd 0 {vdd}

* three regular cycles, then the +FS sample again with a 1 us amplify phase
vp1 p1_drv 0 pwl(0 {vdd} 49.8n {vdd} 50n 0 99.8n 0 100n {vdd} 149.8n {vdd} 150n 0 199.8n 0 200n {vdd}
+ 249.8n {vdd} 250n 0 299.8n 0 300n {vdd} 349.8n {vdd} 350n 0)
vp1e p1e_drv 0 pwl(0 {vdd} 49.3n {vdd} 49.5n 0 99.8n 0 100n {vdd} 149.3n {vdd} 149.5n 0 199.8n 0 200n {vdd}
+ 249.3n {vdd} 249.5n 0 299.8n 0 300n {vdd} 349.3n {vdd} 349.5n 0)
vp2 p2_drv 0 pwl(0 0 51.8n 0 52n {vdd} 97.3n {vdd} 97.5n 0 151.8n 0 152n {vdd} 197.3n {vdd} 197.5n 0
+ 251.8n 0 252n {vdd} 297.3n {vdd} 297.5n 0 351.8n 0 352n {vdd} 1351.3n {vdd} 1351.5n 0)
vp2e p2e_drv 0 pwl(0 0 51.8n 0 52n {vdd} 96.8n {vdd} 97n 0 151.8n 0 152n {vdd} 196.8n {vdd} 197n 0
+ 251.8n 0 252n {vdd} 296.8n {vdd} 297n 0 351.8n 0 352n {vdd} 1350.8n {vdd} 1351n 0)

* input moves to the opposite full scale while the -FS sample is amplified
vinp vinp 0 pwl(0 0.65 170n 0.65 171n 1.05)
vinn vinn 0 pwl(0 1.05 170n 1.05 171n 0.65)

.control
set wr_singlescale
set wr_vecnames
tran 0.1n 1355n
wrdata settle.dat v(p1e_drv) v(p2_drv) v(p2e_drv) v(outp) v(topp) v(outn) v(topn) v(vin) v(vdd)
.endc
.end
