supply: held samples moved by 100 mV supply edges, against the same input sequence on a quiet supply

.include benches/stage_load.inc
vsup vdd square {vdd}

.include benches/clocks.inc

* twelve warm-up samples, then inputs at +FS, -FS and 0 (each full scale after the opposite one, zero after
* -FS) under edges of a square wave centred on the corner supply, at and 5 ns before P1E and P2E
.include benches/supply_drive.inc

.control
set wr_singlescale
set wr_vecnames
tran 0.5n $&stop_time
wrdata supply_edged.dat v(p1e_drv) v(p2_drv) v(p2e_drv) v(outp) v(topp) v(outn) v(topn) v(vin) v(vdd) v(cases) v(xdut.otp) v(xdut.otn)

* the same sequence with the square wave stopped at the corner supply
alter @vsquare[pwl] = [ 0 0 1 0 ]
tran 0.5n $&stop_time
wrdata supply_quiet.dat v(p1e_drv) v(p2_drv) v(p2e_drv) v(outp) v(topp) v(outn) v(topn) v(vin) v(vdd) v(cases) v(xdut.otp) v(xdut.otn)
.endc
.end
