Stage-2 clamp current against out2 with in2 at the rest, and the output limits of OTA 2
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
vrest2 vrest2 0 {vdd/4}

* CLAMP
vin2 in2 0 {vdd/4}
vout2 out2 0 0
xclamp vbat 0 in2 out2 vbp vbn pd clamp

* OTA 2 AT ITS RAILS
* Each OTA has its inverting input 0.2 V off the rest, so it stays at a rail, and its output carries 30 nA, the
* most the clamp must pass. That is the level at which a clipped out2 stops.
vlowin lowin 0 {vdd/4 + 0.2}
xlow vbat 0 vrest2 lowin low vbp vbn pd ota
ilow vbat low 30n
clow low 0 50p
vhighin highin 0 {vdd/4 - 0.2}
xhigh vbat 0 vrest2 highin high vbp vbn pd ota
ihigh high 0 30n
chigh high 0 50p

.control
save v(low) v(high) i(vin2)

* RAILS
op
let out2_low = v(low)
let out2_high = v(high)
echo "out2_low = $&out2_low"
echo "out2_high = $&out2_high"

* CLAMP CURRENT
* The current is the one drawn from in2, since only that current enters stage 2's feedback.
dc vout2 0 0.4 5m
let clamp_current = -i(vin2)
wrdata clamp_iv.txt clamp_current
.endc

.end
