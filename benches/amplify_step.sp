amplify_step: main loop gain at +FS, then full-scale steps, settled levels and a 100 mV supply edge, on the stage frozen in its amplify phase

.include benches/amplify_step.inc

* differential output (-2 times the bottom-plate drive) from +FS at the operating point:
* -FS at 10 ns, +FS at 350 ns, -FS at 650 ns, +FS at 950 ns, +FS/2 at 1250 ns, -FS/2 at
* 1450 ns and +FS at 1650 ns; the supply rises by 100 mV at 1950 ns
vdrivea drivea_src 0 pwl(
+ 0 0.45 9.9n 0.45 10.1n 1.25 349.9n 1.25 350.1n 0.45 649.9n 0.45
+ 650.1n 1.25 949.9n 1.25 950.1n 0.45 1249.9n 0.45 1250.1n 0.65 1449.9n 0.65
+ 1450.1n 1.05 1649.9n 1.05 1650.1n 0.45)
vdriveb driveb_src 0 pwl(
+ 0 1.25 9.9n 1.25 10.1n 0.45 349.9n 0.45 350.1n 1.25 649.9n 1.25
+ 650.1n 0.45 949.9n 0.45 950.1n 1.25 1249.9n 1.25 1250.1n 1.05 1449.9n 1.05
+ 1450.1n 0.65 1649.9n 0.65 1650.1n 1.25)
vsup vdd 0 pwl(0 {vdd - 0.05} 1949.5n {vdd - 0.05} 1950.5n {vdd + 0.05})

.control
set wr_singlescale
set wr_vecnames

* main differential loop at the +FS operating point
op
alter @vprobep[acmag] = 0.5
alter @vproben[acmag] = 0.5
alter @vproben[acphase] = 180
ac lin 1 1meg 1meg
let beta = abs((v(sump) - v(sumn)) / (v(otp) - v(otn)))
echo "* feedback factor $&beta at 1 MHz"
ac dec 40 1 10g
let vx = v(otp) - v(otn)
let ix = (i(vprobep) - i(vproben)) / 2
wrdata loop_fs_v.dat vx ix
alter @vprobep[acmag] = 0
alter @vproben[acmag] = 0
alter @iprobep[acmag] = 1
alter @iproben[acmag] = 1
alter @iproben[acphase] = 180
ac dec 40 1 10g
let vx = v(otp) - v(otn)
let ix = (i(vprobep) - i(vproben)) / 2
wrdata loop_fs_i.dat vx ix
alter @iprobep[acmag] = 0
alter @iproben[acmag] = 0

tran 0.1n 2050n
wrdata amplify_step.dat v(outp) v(outn) v(topp) v(topn) v(drivea) v(driveb) v(vdd)
.endc
.end
