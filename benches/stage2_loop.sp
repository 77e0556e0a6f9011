Stage-2 loop margin with a code-15 peak current held on in2 and the clamp conducting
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
vrest2 rest2 0 {vdd/4}

* STAGE 2
* At code 15 the threshold lies 16 levels, half of VBAT, above vrest2, so a sine at threshold asks out2 for half of
* VBAT below rest at its negative peak. Its input current at that peak, half of VBAT over R4, is held on in2 as a
* DC level, so that out2 sits on the clamp's knee and the clamp carries what R4 cannot.
vout1 out1 0 {vdd/4}
c3 out1 rc3 1.14n
r3 rc3 in2 2meg
r4 out2 in2 46.5meg
cload out2 0 50p
ihold 0 in2 dc {0.5*vdd/46.5e6}
xota2 vbat 0 rest2 inm2 out2 vbp vbn pd ota
vclamp in2 clamp_in 0
xclamp vbat 0 clamp_in out2 vbp vbn pd clamp

* LOOP BREAK
* Voltage and current injection at OTA 2's inverting input (Middlebrook); R3, R4 and the clamp are on the network
* side of the break.
vinj inm2 in2 dc 0 ac 0
iinj 0 inm2 dc 0 ac 0

.control
save v(out2) v(in2) v(inm2) v(rest2) i(vclamp) i(vinj)
op
let out2_v = v(out2)
let clamp_na = i(vclamp)*1e9
let in2_dev_mv = (v(in2) - v(rest2))*1e3
echo "out2_clamped_v = $&out2_v"
echo "clamp_current_na = $&clamp_na"
echo "in2_dev_mv = $&in2_dev_mv"

alter @vinj[acmag]=1
ac dec 20 1 10meg
let tv = -v(in2)/v(inm2)
alter @vinj[acmag]=0
alter @iinj[acmag]=1
ac dec 20 1 10meg
let ti = i(vinj)/(1 - i(vinj))
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loop_db = db(loop)
* The phase is unwrapped, so the margin is 180 deg plus the phase at the crossing.
let loop_deg = 180/pi*cph(loop)
meas ac ugf_hz when loop_db=0 fall=last
meas ac phase_deg find loop_deg at=$&ugf_hz
let pm_clamped_deg = 180 + phase_deg
echo "pm_clamped_deg = $&pm_clamped_deg"
echo "ugf_clamped_hz = $&ugf_hz"
.endc
.end
