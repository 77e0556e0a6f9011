comparator offset at one threshold level, driven by OTA 2 in its stage-2 loop
.param vdd=2.8
.param vddl=1.8
.param level=16
.param base={vdd/4 - (level*vdd/32 - 0.15 - vdd/4)/23.25}
.param span={0.1/23.25}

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
vrest rest 0 {vdd/4}
vbase rc3 ramp dc {base}
vramp ramp 0 pwl(0 0 0.2m 0 1.2m {-span} 2.2m 0)
r3 rc3 in2 2meg
r4 out2 in2 46.5meg
cload out2 0 50p
xota2 vbat 0 rest in2 out2 vbp vbn pd ota

* DUT
xdut vcmp 0 out2 inm out vbp vbn pd pd_b comparator
xdown vddl 0 out cmp ls_down
xinv cmp 0 0 vddl vddl cmp_b sky130_fd_sc_hd__inv_1

.control
save v(out2) v(rest) v(threshold) v(out) v(vcmp) i(vcmp)

* RAMP AROUND THE THRESHOLD
* OTA 2's offset reaches out2 24 times larger, so two operating points 150 and 240 mV below the threshold find
* the stage's gain and offset, where OTA 2 stays linear at level 30 and 2.0 V. The ramp then takes out2 from
* 50 mV below the threshold to 50 mV above at 0.1 mV/us and back. The mean of the two trip points cancels most
* of the delay.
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
let base_volts = $first + ($out_first - ($vth - 0.05))/gain
let span_volts = 0.1/gain
set gain = "$&gain"
alterparam base = $&base_volts
alterparam span = $&span_volts
reset
tran 1u 2.2m 0 5u

let half = $vdd/2
let trip_up = 1e3
let trip_down = -1e3
meas tran trip_up find v(out2) when v(out)=$&half rise=1
meas tran trip_down find v(out2) when v(out)=$&half fall=1
meas tran i_avg avg i(vcmp) from=0.1m to=0.2m
meas tran out2_start find v(out2) at=0.2m
let i_na = -i_avg*1e9
let offset_mv = ((trip_up + trip_down)/2 - $vth)*1e3
let trip_up_mv = (trip_up - $vth)*1e3
let trip_down_mv = (trip_down - $vth)*1e3
let start_mv = (out2_start - $vth)*1e3
echo "offset_mv = $&offset_mv"
echo "trip_up_mv = $&trip_up_mv"
echo "trip_down_mv = $&trip_down_mv"
echo "start_mv = $&start_mv"
echo "stage_gain = $gain"
echo "i_na = $&i_na"
.endc
.end
