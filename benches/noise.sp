Channel noise and gain from the electrode to out2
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
vsig sig 0 dc 0 ac 1
rel sig el 1k
c1 el a 22n
r1a a mid 150k
c5 mid 0 10.6n
r1b mid in1 150k
r2 out1 in1 12.9meg
xota1 vbat 0 rest in1 out1 vbp vbn pd ota

* STAGE 2
c3 out1 b 1.14n
r3 b in2 2meg
r4 out2 in2 46.5meg
cload out2 0 50p
xota2 vbat 0 rest in2 out2 vbp vbn pd ota
xclamp vbat 0 in2 out2 vbp vbn pd clamp

.control
* NOISE
* The input-referred density is integrated over the band (inoise_total), so the
* figure is referred to the electrode through the gain at each frequency.
noise v(out2) vsig dec 100 70 200
setplot noise2
let in_uvrms = inoise_total*1e6
let out_uvrms = onoise_total*1e6
print in_uvrms out_uvrms

* BAND
* The edges are taken 3 dB below the peak, not at the pole frequencies of the network.
save v(out2) v(out1) v(sig)
ac dec 200 1 10k
let gain = mag(v(out2))
meas ac peak_gain max gain
meas ac gain_120 find gain at=120
let edge = peak_gain/sqrt(2)
meas ac f_low_hz when gain=$&edge rise=1
meas ac f_high_hz when gain=$&edge fall=1

* POLES
* Each stage is taken alone: the 200 Hz low-pass of stage 1 where its phase, less the inversion, falls through
* -45 deg, and the 70 Hz high-pass of stage 2 where its phase falls through +45 deg. Stage 1's own loop, which
* crosses over near 500 Hz, adds lag at 200 Hz, so its figure lies below the network's pole.
let stage1_phase = 180/pi*ph(-v(out1)/v(sig))
let stage2_phase = 180/pi*ph(-v(out2)/v(out1))
meas ac f_pole_lp_hz when stage1_phase=-45 fall=1
meas ac f_pole_hp_hz when stage2_phase=45 fall=1
.endc

.end
