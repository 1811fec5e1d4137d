settle: full-scale step from -FS to +FS, held sample against the same input held for 1 us

.include benches/stage_load.inc
vdd vdd 0 {vdd}

* twelve warm-up samples ending at -FS, the marked step to +FS, then +FS again with a 999 ns
* amplify phase; the input moves to +FS while the -FS sample is amplified
.include benches/settle_drive.inc

.control
set wr_singlescale
set wr_vecnames
tran 0.5n $&stop_time
wrdata settle.dat v(p1e_drv) v(p2_drv) v(p2e_drv) v(outp) v(topp) v(outn) v(topn) v(vin) v(vdd) v(cases) v(xdut.otp) v(xdut.otn)
.endc
.end
