comparator delay for a 100 mV step with 15 mV overdrive, driven by OTA 2 in its stage-2 loop
.param vdd=2.8
.param vddl=1.8
.param level=16
.param base={vdd/4 - (level*vdd/32 - 0.15 - vdd/4)/23.25}
.param step={0.1/23.25}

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

* THRESHOLD
* The threshold is held on the DAC's 32 pF plate, which the comparator may kick.
vth threshold 0 {level*vdd/32}
rth threshold inm 1g
cth inm 0 32p

* STAGE 2
* The real OTA 2 drives the comparator through R3 and R4 with the 50 pF load. C3 is left out, so that a DC level
* at rc3 can hold out2 at any threshold level; above 70 Hz it is a short and the loop is the channel's.
* The step at rc3 has a 1 us edge from 200 us, once the comparator has settled below the threshold.
vrest rest 0 {vdd/4}
vbase rc3 edge dc {base}
vstep edge 0 pwl(0 0 200u 0 201u {-step})
r3 rc3 in2 2meg
r4 out2 in2 46.5meg
cload out2 0 50p
xota2 vbat 0 rest in2 out2 vbp vbn pd ota

* DUT
xdut vcmp 0 out2 inm out vbp vbn pd pd_b comparator
xdown vddl 0 out cmp ls_down
xinv cmp 0 0 vddl vddl cmp_b sky130_fd_sc_hd__inv_1

.control
save v(out2) v(rest) v(threshold) v(out) v(vcmp)

* STEP PLACEMENT
* As in cmp_offset, two operating points find the stage's gain and offset, and the step is placed to take out2
* from 85 mV below the threshold to 15 mV above.
op
let vdd = v(vcmp)
let vth = v(threshold)
let out_first = v(out2)
let first = @vbase[dc]
set first = "$&first"
set out_first = "$&out_first"
set vdd = "$&vdd"
set vth = "$&vth"
let second = first + 4e-3
alter @vbase[dc] = $&second
op
let gain = ($out_first - v(out2))/4e-3
let base_volts = $first + ($out_first - ($vth - 0.085))/gain
let step_volts = 0.1/gain
alterparam base = $&base_volts
alterparam step = $&step_volts
reset
tran 0.2u 800u 0 0.5u

* DELAY
* The delay is timed from out2 crossing the threshold, where the overdrive begins, to the middle of the output
* swing. OTA 2 slews out2 at under 1 mV/us, so the middle of its step comes tens of microseconds before that
* crossing; input_us is the time from the edge at rc3 to the crossing. The overdrive is read once the stage's
* overshoot has settled.
let half = $vdd/2
meas tran out2_before find v(out2) at=199u
meas tran out2_after find v(out2) at=800u
meas tran t_cross when v(out2)=$vth rise=1
meas tran t_out when v(out)=$&half rise=1
let delay_us = (t_out - t_cross)*1e6
let input_us = (t_cross - 200.5e-6)*1e6
let below_mv = (out2_before - $vth)*1e3
let overdrive_mv = (out2_after - $vth)*1e3
echo "delay_us = $&delay_us"
echo "input_us = $&input_us"
echo "below_mv = $&below_mv"
echo "overdrive_mv = $&overdrive_mv"
.endc
.end
