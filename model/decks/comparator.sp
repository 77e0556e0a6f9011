Comparator offset at the threshold level of every code
.param vdd=2.8 vddl=1.8 level=9

* SUPPLIES AND BIAS
vbat vbat 0 {vdd}
vlogic vddl 0 {vddl}
vpd pd 0 0
vpdb pd_b 0 {vdd}
vref vref 0 {vdd}
iin refd 0 20n
xrp refd refd vref vref sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xro iref refd vref vref sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
vboost boost 0 0
vboostb boost_b 0 {vdd}
xbias vbat 0 iref pd pd_b boost boost_b vbp vbn bias

* INPUTS
* As in the offset bench: the threshold sits on the DAC's 32 pF plate, which the comparator may kick, and inp
* ramps 50 mV either side of it at 0.1 mV/us, so the mean of the two trips cancels most of the delay.
vth threshold 0 {level*vdd/32}
rth threshold inm 1g
cth inm 0 32p
vinp inp 0 pwl(0 {level*vdd/32-0.05} 0.2m {level*vdd/32-0.05} 1.2m {level*vdd/32+0.05} 2.2m {level*vdd/32-0.05})

* COMPARATOR AND ITS LOAD
xdut vbat 0 inp inm out vbp vbn pd pd_b comparator
xdown vddl 0 out cmp ls_down
ccmp cmp 0 5f

.control
save v(inp) v(inm) v(out) v(vbat)

* EVERY CODE
* Code c compares with level 9 + c.
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let lev = 9 + $c
  alterparam level=$&lev
  reset
  tran 1u 2.2m 0 2u
  let half = v(vbat)[0]/2
  let vth = v(inm)[0]
  let offset = 1e3
  meas tran trip_up find v(inp) when v(out)=$&half rise=1
  meas tran trip_down find v(inp) when v(out)=$&half fall=1
  let offset = (trip_up + trip_down)/2 - vth
  echo "offset_$c = $&offset"
  destroy all
end
.endc

.end
