* known loops for the loop bench, written here as a test case
* differential: T = (gm R / (1 + s R C1)) * beta / (1 + s R2 C2), gm = 1 mS, R = 1 Mohm, beta = 0.5
* common mode:  T = (gcm R / (1 + s R C1)) / (1 + s R3 C3), gcm = 0.1 mS
.param c1 = 1.5915p
.param c2 = 1.5915p
.param c3 = 7.9577p
gcorep 0 ocp cur = '0.5m * (v(sump) - v(sumn)) - 0.1m * (v(cmsense) - 0.85)'
gcoren 0 ocn cur = '-0.5m * (v(sump) - v(sumn)) - 0.1m * (v(cmsense) - 0.85)'
rcorep ocp cmid 1meg
rcoren ocn cmid 1meg
ccorep ocp cmid 'c1'
ccoren ocn cmid 'c1'
vcmid cmid 0 0.85

vprobep otp ocp dc 0 ac 0
vproben otn ocn dc 0 ac 0
iprobep 0 otp dc 0 ac 0
iproben 0 otn dc 0 ac 0

efbn fbn 0 vol = '0.4 + 0.5 * (v(otp) - 0.85)'
efbp fbp 0 vol = '0.4 + 0.5 * (v(otn) - 0.85)'
rfbn fbn sumn 1k
rfbp fbp sump 1k
cfbn sumn 0 'c2'
cfbp sump 0 'c2'
ecm cmraw 0 vol = '(v(otp) + v(otn)) / 2'
rcm cmraw cmsense 1k
ccm cmsense 0 'c3'
