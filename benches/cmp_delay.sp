comparator delay for a 100 mV step with 15 mV overdrive
.param vdd=2.8
.param vddl=1.8
.param level=16
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLIES
vbat vbat 0 {vdd}
vcmp vcmp 0 {vdd}
vlogic vddl 0 {vddl}
vpd pd 0 0
vpdb pd_b 0 {vdd}

* BIAS
vref vref 0 {vdd}
iin refd 0 20n
xrp refd refd vref vref sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xro iref refd vref vref sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
vboost boost 0 0
vboostb boost_b 0 {vdd}
xbias vbat 0 iref pd pd_b boost boost_b vbp vbn bias

* INPUTS
* The threshold is held on the DAC's 32 pF plate, which the comparator may kick.
vth threshold 0 {level*vdd/32}
rth threshold inm 1g
cth inm 0 32p
* The step starts at 200 us, once the comparator has settled below the threshold.
vinp inp 0 pwl(0 {level*vdd/32-0.085} 200u {level*vdd/32-0.085} 201u {level*vdd/32+0.015})

* DUT
xdut vcmp 0 inp inm out vbp vbn pd pd_b comparator
xdown vddl 0 out cmp ls_down
xinv cmp 0 0 vddl vddl cmp_b sky130_fd_sc_hd__inv_1

.control
save v(inp) v(out) v(vcmp) i(vcmp)
tran 0.2u 400u 0 0.5u
let half = v(vcmp)[0]/2
let t_out = 1
meas tran t_out when v(out)=$&half rise=1
let delay_us = (t_out - 200.5e-6)*1e6
echo "delay_us = $&delay_us"
.endc
.end
