bias block line currents, normal, boosted and in power-down
.param vdd=2.8

* SUPPLIES AND REFERENCE
* The line copies run from their own supply, so i(vbat) is the block's battery current alone.
vbat vbat 0 {vdd}
vcopy vcopy 0 {vdd}
vref vref 0 {vdd}
iin refd 0 20n
xrp refd refd vref vref sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xro iref refd vref vref sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CONTROLS
* pd falls at 50 us and rises at 1.15 ms; boost is high from 450 us to 850 us.
vpd pd 0 pwl(0 {vdd} 50u {vdd} 51u 0 1.15m 0 1.151m {vdd})
vpdb pd_b 0 pwl(0 0 50u 0 51u {vdd} 1.15m {vdd} 1.151m 0)
vboost boost 0 pwl(0 0 450u 0 451u {vdd} 850u {vdd} 851u 0)
vboostb boost_b 0 pwl(0 {vdd} 450u {vdd} 451u 0 850u 0 851u {vdd})

* DUT
xbias vbat 0 iref pd pd_b boost boost_b vbp vbn bias

* LINE COPIES
* Each line carries the gates of two OTAs and the comparator in the channel, about 0.6 pF on vbp and 0.3 pF on vbn.
xtp tp vbp vcopy vcopy sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
vtp tp 0 0.5
xtn tn vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
vtn vcopy tn 1.3
cgp vbp vbat 0.6p
cgn vbn 0 0.3p

.control
save v(vbp) v(vbn) i(vbat) i(vtp) i(vtn)
tran 1u 4m 0 2u

* LEVELS
* Each level is read over the last 100 us of its phase.
let ip_line = i(vtp)*1e9
let in_line = i(vtn)*1e9
let ibat_line = -i(vbat)*1e9
meas tran ip_na avg ip_line from=350u to=450u
meas tran in_na avg in_line from=350u to=450u
meas tran ibat_na avg ibat_line from=350u to=450u
meas tran ip_boost_na avg ip_line from=750u to=850u
meas tran in_boost_na avg in_line from=750u to=850u
meas tran ibat_boost_na avg ibat_line from=750u to=850u
let ip_line_pa = ip_line*1e3
let in_line_pa = in_line*1e3
let ibat_line_pa = ibat_line*1e3
meas tran ip_pd_pa avg ip_line_pa from=3.5m to=4m
meas tran in_pd_pa avg in_line_pa from=3.5m to=4m
meas tran ibat_pd_pa avg ibat_line_pa from=3.5m to=4m

* START-UP
* The lines are mirrored from iref with no loop between them, so they start with the reference. Times are to
* within 5% of each line's settled current, from the release of pd, the rise of boost and its fall.
let ip_low = 0.95*ip_na
let in_low = 0.95*in_na
let ip_boost_low = 0.95*ip_boost_na
let ip_high = 1.05*ip_na
meas tran t_vbp when ip_line=$&ip_low rise=1 from=50u
meas tran t_vbn when in_line=$&in_low rise=1 from=50u
meas tran t_boost when ip_line=$&ip_boost_low rise=1 from=450u
meas tran t_unboost when ip_line=$&ip_high fall=1 from=850u
let start_vbp_us = (t_vbp - 51u)*1e6
let start_vbn_us = (t_vbn - 51u)*1e6
let boost_on_us = (t_boost - 451u)*1e6
let boost_off_us = (t_unboost - 851u)*1e6

let boost_ratio = ip_boost_na/ip_na
echo "boost_ratio = $&boost_ratio"
echo "start_vbp_us = $&start_vbp_us"
echo "start_vbn_us = $&start_vbn_us"
echo "boost_on_us = $&boost_on_us"
echo "boost_off_us = $&boost_off_us"
.endc
.end
