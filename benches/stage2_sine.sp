Stage 2 under a code-15 sine, with and without its clamp
.param vdd=2.8
.param clamp_in=1                                   ; 0 holds the clamp in power-down
.param swing=0.5                                    ; linear out2 swing, in VBAT
.param drive=1                                      ; share of the swing actually applied
.param gain=46.5e6/sqrt(4e12 + 1/(2*3.14159265*120*1.14e-9)**2)
.param amplitude={drive*swing*vdd/gain}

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
* out1 is an ideal source at VREST1; five cycles of the sine follow 1 ms of rest.
vout1 out1 0 dc {vdd/4} sin({vdd/4} {amplitude} 120 1m)
c3 out1 rc3 1.14n
r3 rc3 in2 2meg
r4 out2 in2 46.5meg
cload out2 0 50p
xota2 vbat 0 rest2 in2 out2 vbp vbn pd ota
vclamp_pd clamp_pd 0 {(1 - clamp_in)*vdd}
xclamp vbat 0 in2 out2 vbp vbn clamp_pd clamp

.control
save v(out2) v(in2) v(rest2)

* CODE-15 DRIVE
* Peaks are read over the last two cycles, when the shift that a clipped half-wave leaves on C3 has settled.
tran 2u 42.67m 0 2u
meas tran rest avg v(rest2) from=0 to=1m
meas tran out2_max max v(out2) from=26m to=42.67m
meas tran out2_min min v(out2) from=26m to=42.67m
let dev = abs(v(in2) - v(rest2))*1e3
meas tran in2_dev_mv max dev from=26m to=42.67m
let peak_v = out2_max - rest
let low_v = out2_min

* LINEAR REFERENCE
* A fifth of the drive stays clear of both rails; its peak times five is the linear one, with OTA 2's finite
* gain included.
alterparam drive=0.2
reset
tran 2u 42.67m 0 2u
meas tran small_max max v(out2) from=26m to=42.67m
let linear_peak_v = 5*(small_max - tran1.rest)
let peak_ratio = tran1.peak_v/linear_peak_v
echo "peak_v = $&tran1.peak_v"
echo "low_v = $&tran1.low_v"
print linear_peak_v peak_ratio
.endc

.end
