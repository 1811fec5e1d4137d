offset: held output at zero input, divided by the gain

.include benches/stage_load.inc
vsup vdd 0 {vdd}
vp1 p1_drv 0 pulse({vdd} 0 49.8n 0.2n 0.2n 49.8n 100n)
vp1e p1e_drv 0 pulse({vdd} 0 49.3n 0.2n 0.2n 50.3n 100n)
vp2 p2_drv 0 pulse(0 {vdd} 51.8n 0.2n 0.2n 45.3n 100n)
vp2e p2e_drv 0 pulse(0 {vdd} 51.8n 0.2n 0.2n 44.8n 100n)
vinp vinp 0 0.85
vinn vinn 0 0.85

* eight warm-up samples, then the marked one
vcases cases 0 pwl(0 0 805n 0 806n 1 860n 1 861n 0)

.control
set wr_singlescale
set wr_vecnames
tran 0.5n 900n
wrdata offset.dat v(p1e_drv) v(p2_drv) v(p2e_drv) v(outp) v(topp) v(outn) v(topn) v(vin) v(vdd) v(cases) v(xdut.otp) v(xdut.otn)
.endc
.end
