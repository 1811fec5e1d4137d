function: nine inputs across full scale on a quiet supply, then full-scale samples under supply edges, in one sequence run twice

.include benches/stage_load.inc
vsup vdd square {vdd}

.include benches/clocks.inc

* twelve warm-up samples, the nine quiet cases, then 100 mV, 1 ns edges of a square wave centred on the
* corner supply at or 1, 3 and 10 ns before the sampling edge (P1E) and the converter's sampling edge (P2E)
* of full-scale samples that follow the opposite one; inputs move in mid-P2
.include benches/function_drive.inc

.control
set wr_singlescale
set wr_vecnames
tran 0.5n $&stop_time
wrdata function_edged.dat v(p1e_drv) v(p2_drv) v(p2e_drv) v(outp) v(topp) v(outn) v(topn) v(vin) v(vdd) v(cases) v(xdut.otp) v(xdut.otn)

* the same sequence on a quiet supply, which shows each case in the periodic steady state
alter @vsquare[pwl] = [ 0 0 1 0 ]
tran 0.5n $&stop_time
wrdata function_quiet.dat v(p1e_drv) v(p2_drv) v(p2e_drv) v(outp) v(topp) v(outn) v(topn) v(vin) v(vdd) v(cases) v(xdut.otp) v(xdut.otn)
.endc
.end
