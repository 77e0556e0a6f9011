OTA loop gain as an inverting amplifier of gain 20 into 50 pF
.param vdd=2.8

* SUPPLIES AND REFERENCE
vbat vbat 0 {vdd}
vsense vbat vdut 0
vref vref 0 {vdd}
iin refd 0 20n
xrp refd refd vref vref sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xro iref refd vref vref sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
vpd pd 0 0
vpdb pd_b 0 {vdd}
vboost boost 0 0
vboostb boost_b 0 {vdd}
xbias vbat 0 iref pd pd_b boost boost_b vbp vbn bias

* AMPLIFIER
vrest rest 0 {vdd/4}
rin rest fb 1meg
rfb out fb 20meg
cload out 0 50p
xdut vdut 0 rest inm out vbp vbn pd ota

* LOOP BREAK
* Voltage and current injection at the inverting input (Middlebrook), so the
* loading of both sides of the break is kept.
vinj inm fb dc 0 ac 1
iinj 0 inm dc 0 ac 0

.control
save v(out) v(inm) v(fb) v(rest) i(vsense) i(vinj)

* IDLE CURRENT AND OFFSET
tran 10u 6m
meas tran iq avg i(vsense) from=3m to=6m
meas tran vout avg v(out) from=3m to=6m
meas tran vrest avg v(rest) from=3m to=6m
let iq_na = iq*1e9
let offset_uv = (vout - vrest)/21*1e6
print iq_na offset_uv

* VOLTAGE INJECTION
ac dec 40 0.01 10meg
let tv = -v(fb)/v(inm)
let gain = -v(out)/v(inm)
let gain_db = db(gain)
let gbw = mag(gain)*frequency
meas ac dc_gain_db find gain_db at=0.01
* GBW is read on the 20 dB/decade slope, well below the output pole.
meas ac gbw_hz find gbw at=300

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
echo "dc_gain_db = $&ac1.dc_gain_db"
echo "gbw_hz = $&ac1.gbw_hz"
print ugf_hz pm_deg
.endc

.end
