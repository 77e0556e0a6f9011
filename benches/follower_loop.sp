OTA 1 and OTA 2 loop gains as followers on their islands, boosted and at normal bias
.param vdd=2.8
.param boosted=1

* SUPPLIES AND REFERENCE
vbat vbat 0 {vdd}
vref vref 0 {vdd}
iin refd 0 20n
xrp refd refd vref vref sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xro iref refd vref vref sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
vpd pd 0 0
vpdb pd_b 0 {vdd}
vboost boost 0 {boosted*vdd}
vboostb boost_b 0 {(1 - boosted)*vdd}
xbias vbat 0 iref pd pd_b boost boost_b vbp vbn bias
vrest rest 0 {vdd/4}

* ISLAND 1
rel el 0 1k
c1 el rc1 22n
r1a rc1 mid 150k
c5 mid 0 10.6n
r1b mid in1 150k
r2 out1 in1 12.9meg
xota1 vbat 0 rest inm1 out1 vbp vbn pd ota

* ISLAND 2
* C3 goes to the real island 2, held by OTA 2 as a follower, so the load on out1 is that of a wake-up, and OTA 2
* drives C3 back onto out1 through the path of rc3.
c3 out1 rc3 1.14n
r3 rc3 in2 2meg
r4 out2 in2 46.5meg
cload out2 0 50p
xota2 vbat 0 rest inm2 out2 vbp vbn pd ota

* RESET
vhold hold 0 {vdd}
vrecharge recharge 0 {vdd}
xreset 0 in1 out1 rc1 in2 out2 rc3 hold recharge boost reset

* LOOP BREAKS
* Voltage and current injection at the inverting input of each OTA (Middlebrook), one loop at a time while the
* other stays closed. The hold switch and the input resistors are on the network side of each break.
vinj inm1 in1 dc 0 ac 1
iinj 0 inm1 dc 0 ac 0
vinj2 inm2 in2 dc 0 ac 0
iinj2 0 inm2 dc 0 ac 0

.control
save v(in1) v(inm1) i(vinj) v(in2) v(inm2) i(vinj2)

* ISLAND 1, BOOSTED
ac dec 40 0.01 10meg
let tv = -v(in1)/v(inm1)
alter @vinj[acmag]=0
alter @iinj[acmag]=1
ac dec 40 0.01 10meg
let ti = i(vinj)/(1 - i(vinj))
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loop_db = db(loop)
* The phase is unwrapped, so the margin is 180 deg plus the phase at the crossing.
let loop_deg = 180/pi*cph(loop)
* The lowest margin anywhere the gain exceeds one shows a conditionally stable loop.
let margin = 180 + loop_deg + 1e3*(loop_db lt 0)
let pm_min_boost_deg = vecmin(margin)
meas ac ugf_boost_hz when loop_db=0 fall=last
meas ac loop_phase find loop_deg at=$&ugf_boost_hz
let pm_boost_deg = 180 + loop_phase
echo "pm_boost_deg = $&pm_boost_deg"
echo "pm_min_boost_deg = $&pm_min_boost_deg"

* ISLAND 2, BOOSTED
alter @iinj[acmag]=0
alter @vinj2[acmag]=1
ac dec 40 0.01 10meg
let tv = -v(in2)/v(inm2)
alter @vinj2[acmag]=0
alter @iinj2[acmag]=1
ac dec 40 0.01 10meg
let ti = i(vinj2)/(1 - i(vinj2))
let loop = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let margin = 180 + loop_deg + 1e3*(loop_db lt 0)
let pm2_min_boost_deg = vecmin(margin)
meas ac ugf2_boost_hz when loop_db=0 fall=last
meas ac loop_phase find loop_deg at=$&ugf2_boost_hz
let pm2_boost_deg = 180 + loop_phase
echo "pm2_boost_deg = $&pm2_boost_deg"
echo "pm2_min_boost_deg = $&pm2_min_boost_deg"

* ISLAND 1, NORMAL BIAS
alterparam boosted=0
reset
alter @vinj[acmag]=1
alter @iinj[acmag]=0
ac dec 40 0.01 10meg
let tv = -v(in1)/v(inm1)
alter @vinj[acmag]=0
alter @iinj[acmag]=1
ac dec 40 0.01 10meg
let ti = i(vinj)/(1 - i(vinj))
let loop = (ac5.tv*ti - 1)/(ac5.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let margin = 180 + loop_deg + 1e3*(loop_db lt 0)
let pm_min_deg = vecmin(margin)
meas ac ugf_hz when loop_db=0 fall=last
meas ac loop_phase find loop_deg at=$&ugf_hz
let pm_deg = 180 + loop_phase
echo "pm_deg = $&pm_deg"
echo "pm_min_deg = $&pm_min_deg"

* ISLAND 2, NORMAL BIAS
alter @iinj[acmag]=0
alter @vinj2[acmag]=1
ac dec 40 0.01 10meg
let tv = -v(in2)/v(inm2)
alter @vinj2[acmag]=0
alter @iinj2[acmag]=1
ac dec 40 0.01 10meg
let ti = i(vinj2)/(1 - i(vinj2))
let loop = (ac7.tv*ti - 1)/(ac7.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let margin = 180 + loop_deg + 1e3*(loop_db lt 0)
let pm2_min_deg = vecmin(margin)
meas ac ugf2_hz when loop_db=0 fall=last
meas ac loop_phase find loop_deg at=$&ugf2_hz
let pm2_deg = 180 + loop_phase
echo "pm2_deg = $&pm2_deg"
echo "pm2_min_deg = $&pm2_min_deg"
.endc

.end
