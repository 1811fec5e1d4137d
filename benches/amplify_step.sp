amplify_step: full-scale steps and a 100 mV supply edge on the stage frozen in its amplify phase

.include benches/amplify_step.inc

* the operating point holds the output at zero; it then steps to -FS at 10 ns, +FS at 350 ns, -FS at
* 650 ns and +FS at 950 ns, and the supply rises by 100 mV at 1250 ns, 300 ns after the last step
vdrivea drivea_src 0 pwl(0 0.85 9.9n 0.85 10.1n 1.25 349.9n 1.25 350.1n 0.45 649.9n 0.45 650.1n 1.25 949.9n 1.25 950.1n 0.45)
vdriveb driveb_src 0 pwl(0 0.85 9.9n 0.85 10.1n 0.45 349.9n 0.45 350.1n 1.25 649.9n 1.25 650.1n 0.45 949.9n 0.45 950.1n 1.25)
vsup vdd 0 pwl(0 {vdd - 0.05} 1249.5n {vdd - 0.05} 1250.5n {vdd + 0.05})

.control
set wr_singlescale
set wr_vecnames
tran 0.1n 1350n
wrdata amplify_step.dat v(outp) v(outn) v(otp) v(otn) v(drivea) v(driveb) v(vdd)
.endc
.end
