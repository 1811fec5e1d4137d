model_supply: +FS samples with a rising 100 mV supply edge at seven positions in the amplify phase, run twice

.include benches/stage_load.inc
vsup vdd square {vdd}

.include benches/clocks.inc

* each case follows a -FS sample whose sampling phase takes the supply back down; the quiet
* run holds the supply at the low level throughout
.include benches/model_supply_drive.inc

.control
set wr_singlescale
set wr_vecnames
tran 0.5n $&stop_time
wrdata model_supply_edged.dat v(p1e_drv) v(p2_drv) v(p2e_drv) v(outp) v(topp) v(outn) v(topn) v(vin) v(vdd) v(cases) v(xdut.otp) v(xdut.otn)
alter @vsquare[pwl] = [ 0 -0.05 1 -0.05 ]
tran 0.5n $&stop_time
wrdata model_supply_quiet.dat v(p1e_drv) v(p2_drv) v(p2e_drv) v(outp) v(topp) v(outn) v(topn) v(vin) v(vdd) v(cases) v(xdut.otp) v(xdut.otn)
.endc
.end
