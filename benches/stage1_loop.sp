Stage-1 loop gain in the channel network, loaded by stage 2
.param vdd=2.8

* SUPPLIES AND REFERENCE
vbat vbat 0 {vdd}
vref vref 0 {vdd}
iin refd 0 20n
xrp refd refd vref vref sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xro iref refd vref vref sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
vpd pd 0 0
vpdb pd_b 0 {vdd}
vboost boost 0 0
vboostb boost_b 0 {vdd}
xbias vbat 0 iref pd pd_b boost boost_b vbp vbn bias
vrest rest 0 {vdd/4}

* STAGE 1
vsig sig 0 dc 0
rel sig el 1k
c1 el a 22n
r1a a mid 150k
c5 mid 0 10.6n
r1b mid in1 150k
r2 out1 in1 12.9meg
xota1 vbat 0 rest inm1 out1 vbp vbn pd ota

* STAGE 2
c3 out1 b 1.14n
r3 b in2 2meg
r4 out2 in2 46.5meg
cload out2 0 50p
xota2 vbat 0 rest in2 out2 vbp vbn pd ota

* LOOP BREAK
* Voltage and current injection at the stage-1 inverting input (Middlebrook).
vinj inm1 in1 dc 0 ac 1
iinj 0 inm1 dc 0 ac 0

.control
save v(out1) v(inm1) v(in1) i(vinj)

* VOLTAGE INJECTION
ac dec 40 0.01 10meg
let tv = -v(in1)/v(inm1)
* Open-loop gain of OTA 1 with its real load, at the band centre.
let gain_db = db(-v(out1)/v(inm1))
meas ac gain_band_db find gain_db at=120

* CURRENT INJECTION
alter @vinj[acmag]=0
alter @iinj[acmag]=1
ac dec 40 0.01 10meg
let ti = i(vinj)/(1 - i(vinj))
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loop_db = db(loop)
* The phase is unwrapped, so the margin is 180 deg plus the phase at the crossing.
let loop_deg = 180/pi*cph(loop)
meas ac ugf_hz when loop_db=0 fall=1
meas ac loop_phase find loop_deg at=$&ugf_hz
let pm_deg = 180 + loop_phase
echo "gain_band_db = $&ac1.gain_band_db"
print ugf_hz pm_deg
.endc

.end
