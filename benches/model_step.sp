model_step: full-scale steps of both signs in the periodic steady state, with the final value of each

.include benches/stage_load.inc
vdd vdd 0 {vdd}

* twelve warm-up samples ending at -FS, the step to +FS, the step back to -FS and a zero input,
* then -FS, and +FS and -FS each with a 999 ns amplify phase
.include benches/model_step_drive.inc

.control
set wr_singlescale
set wr_vecnames
tran 0.5n $&stop_time
wrdata model_step.dat v(p1e_drv) v(p2_drv) v(p2e_drv) v(outp) v(topp) v(outn) v(topn) v(vin) v(vdd) v(cases) v(xdut.otp) v(xdut.otn)
.endc
.end
