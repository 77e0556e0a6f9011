comparator offset at one threshold level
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
* inp ramps 50 mV either side of the threshold at 0.1 mV/us. The mean of the two trip
* points cancels most of the comparator delay.
vinp inp 0 pwl(0 {level*vdd/32-0.05} 0.2m {level*vdd/32-0.05} 1.2m {level*vdd/32+0.05} 2.2m {level*vdd/32-0.05})

* DUT
xdut vcmp 0 inp inm out vbp vbn pd pd_b comparator
xdown vddl 0 out cmp ls_down
xinv cmp 0 0 vddl vddl cmp_b sky130_fd_sc_hd__inv_1

.control
save v(inp) v(inm) v(threshold) v(out) v(vcmp) i(vcmp)
tran 1u 2.2m 0 2u
let half = v(vcmp)[0]/2
let vth = v(threshold)[0]
let trip_up = 1e3
let trip_down = -1e3
let i_avg = 1
meas tran trip_up find v(inp) when v(out)=$&half rise=1
meas tran trip_down find v(inp) when v(out)=$&half fall=1
meas tran i_avg avg i(vcmp) from=0.1m to=0.2m
let i_na = -i_avg*1e9
let offset_mv = ((trip_up + trip_down)/2 - vth)*1e3
let trip_up_mv = (trip_up - vth)*1e3
let trip_down_mv = (trip_down - vth)*1e3
echo "offset_mv = $&offset_mv"
echo "trip_up_mv = $&trip_up_mv"
echo "trip_down_mv = $&trip_down_mv"
echo "i_na = $&i_na"
.endc
.end
