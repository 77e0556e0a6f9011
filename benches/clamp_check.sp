Stage-2 clamp: leakage at rest, out2 and in2 under a code-15 sine, loop margin at rest, I-V
.param vdd=2.8
.param swing=0.5                                    ; linear out2 swing below rest, in VBAT
.param gain=46.5e6/sqrt(4e12 + 1/(2*3.14159265*120*1.14e-9)**2)
.param amplitude={swing*vdd/gain}

* SUPPLIES AND REFERENCE
* The clamp runs from its own copy of VBAT, so i(vclamp) is its draw alone.
vbat vbat 0 {vdd}
vclamp vclamp 0 {vdd}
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
* out1 is an ideal source at VREST1; three cycles of the sine follow 1 ms of rest.
vout1 out1 0 dc {vdd/4} sin({vdd/4} {amplitude} 120 1m)
c3 out1 rc3 1.14n
r3 rc3 in2 2meg
r4 out2 in2 46.5meg
cload out2 0 50p
xota2 vbat 0 rest2 inm2 out2 vbp vbn pd ota
vleak in2 clamp_in 0
xclamp vclamp 0 clamp_in out2 vbp vbn pd clamp

* LOOP BREAK
* Voltage and current injection at OTA 2's inverting input (Middlebrook); R3, R4 and the clamp are on the
* network side of the break.
vinj inm2 in2 dc 0 ac 0
iinj 0 inm2 dc 0 ac 0

* I-V COPY
vivbat ivbat 0 {vdd}
vivin ivin 0 {vdd/4}
viv ivout 0 0
xiv ivbat 0 ivin ivout vbp vbn pd clamp

.control
save v(out2) v(in2) v(inm2) v(rest2) i(vleak) i(vclamp) i(vinj) i(vivin)

* REST AND DRIVE
* The step stays at 2 us so that a ringing loop shows on in2 rather than being damped by the integration.
tran 2u 26m 0 2u
let leak_signed = i(vleak)*1e12
meas tran leak_pa avg leak_signed from=0.5m to=1m
let draw = -i(vclamp)*1e9
meas tran bias_na avg draw from=0.5m to=1m
meas tran out2_low_v min v(out2) from=1m to=26m
let in2_dev = abs(v(in2) - v(rest2))*1e3
meas tran in2_dev_mv max in2_dev from=1m to=26m
let clamp_current = i(vleak)*1e9
meas tran clamp_peak_na max clamp_current from=1m to=26m

* LOOP AT REST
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
meas ac ugf_rest_hz when loop_db=0 fall=last
meas ac phase_rest find loop_deg at=$&ugf_rest_hz
let pm_rest_deg = 180 + phase_rest
print pm_rest_deg

* I-V
* Clamp current from in2 to out2 against out2, in2 at VREST2, written as two columns to clamp_iv.txt.
dc viv 0 0.4 0.005
let clamp_iv = -i(vivin)
meas dc iv_100mv find clamp_iv at=0.1
meas dc iv_knee_v when clamp_iv=1n
let iv_100mv_na = iv_100mv*1e9
print iv_100mv_na
wrdata clamp_iv.txt clamp_iv
.endc

.end
