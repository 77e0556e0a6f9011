bias block operating point
.param vdd=2.8
vbat vbat 0 {vdd}
vref vref 0 {vdd}
iin refd 0 20n
xrp refd refd vref vref sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xro iref refd vref vref sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
vpd pd 0 0
vpdb pd_b 0 {vdd}
xb vbat 0 iref pd pd_b vbp vbn bias
* tail copies
xt1 t1 vbp vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
vt1 t1 0 0.5
xt2 t2 vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
vt2 t2 0 1.5
.control
op
print v(vbp) v(vbn) i(vt1) i(vt2) i(vbat)
.endc
.end
