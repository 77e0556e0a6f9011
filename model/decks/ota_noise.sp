OTA input-referred noise as a unity-gain follower into the stage-2 load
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

* FOLLOWER
* The reference and bias noise reaches both inputs alike here, as it does in the channel.
vin in 0 dc {vdd/4} ac 1
xota vbat 0 in out out vbp vbn pd ota
cl out 0 50p

.control
noise v(out) vin dec 20 10 10k
setplot noise1
let en = inoise_spectrum
wrdata ota_noise.txt en
.endc

.end
