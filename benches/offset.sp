offset: held output at zero input, divided by the gain

.include benches/stage_load.inc
vsup vdd 0 {vdd}
.include benches/clocks.inc
vinp vinp 0 0.85
vinn vinn 0 0.85

* twelve warm-up samples, then the marked one
vcases cases 0 pwl(0 0 1205n 0 1206n 1 1260n 1 1261n 0)

.control
set wr_singlescale
set wr_vecnames
tran 0.5n 1300n
wrdata offset.dat v(p1e_drv) v(p2_drv) v(p2e_drv) v(outp) v(topp) v(outn) v(topn) v(vin) v(vdd) v(cases) v(xdut.otp) v(xdut.otn)
.endc
.end
