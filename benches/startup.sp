startup: supply ramped from 0 V in 1 us with IREF present, full-scale samples of alternating sign

.include benches/stage_load.inc
vsup vdd 0 pwl(0 0 1u {vdd})
.include benches/clocks.inc
vinp vinp 0 pulse(0.65 1.05 70n 1n 1n 99n 200n)
vinn vinn 0 pulse(1.05 0.65 70n 1n 1n 99n 200n)

.control
set wr_singlescale
set wr_vecnames
tran 0.1n 5u
wrdata startup.dat v(p1e_drv) v(p2_drv) v(p2e_drv) v(outp) v(topp) v(outn) v(topn) v(vin) v(vdd)
.endc
.end
