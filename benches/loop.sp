loop: main differential and common-mode loop gains in the amplify phase, Tian probe at the OTA outputs

.include benches/amplify_network.inc

.control
set wr_singlescale
set wr_vecnames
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
wrdata loop_dm_v.dat vx ix
alter @vprobep[acmag] = 0
alter @vproben[acmag] = 0
alter @iprobep[acmag] = 1
alter @iproben[acmag] = 1
alter @iproben[acphase] = 180
ac dec 40 1 10g
let vx = v(otp) - v(otn)
let ix = (i(vprobep) - i(vproben)) / 2
wrdata loop_dm_i.dat vx ix
alter @iprobep[acmag] = 0
alter @iproben[acmag] = 0
alter @vprobep[acmag] = 1
alter @vproben[acmag] = 1
alter @vproben[acphase] = 0
ac dec 40 1 10g
let vx = (v(otp) + v(otn)) / 2
let ix = i(vprobep) + i(vproben)
wrdata loop_cm_v.dat vx ix
alter @vprobep[acmag] = 0
alter @vproben[acmag] = 0
alter @iprobep[acmag] = 0.5
alter @iproben[acmag] = 0.5
alter @iproben[acphase] = 0
ac dec 40 1 10g
let vx = (v(otp) + v(otn)) / 2
let ix = i(vprobep) + i(vproben)
wrdata loop_cm_i.dat vx ix
.endc
.end
