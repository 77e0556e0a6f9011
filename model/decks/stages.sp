Both channel stages in the external network, for each OTA's open-loop gain into its real load and the rest of out2
.param vdd=2.8

* OPERATING POINT
* The islands and the clamp's degeneration chain are nearly floating at gmin 1e-15 S, and on some mismatch draws the
* chain's resistor model overflows while the operating point is searched. A 1e15 Ohm shunt on every node, as in the
* whole-circuit decks, keeps it in range.
.option rshunt=1e15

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
vrest1 vrest1 0 {vdd/4}
vrest2 vrest2 0 {vdd/4}
vth vth 0 {vdd*9/32}

* CHANNEL
* The board network of the whole-circuit benches, with the islands open, the clamp across stage 2 and the comparator on out2.
vsource source 0 dc 0
.include ../../benches/network.inc
xota1 vbat 0 vrest1 inm1 out1 vbp vbn pd ota
xota2 vbat 0 vrest2 inm2 out2 vbp vbn pd ota
xclamp vbat 0 in2 out2 vbp vbn pd clamp
vlow low 0 0
xreset 0 in1 out1 rc1 in2 out2 rc3 low low low reset
xcmp vbat 0 out2 vth cmp vbp vbn pd pd_b comparator

* LOOP BREAKS
* A voltage source in series with each inverting input. With the other one at zero, -v(out)/v(inm) is that OTA's
* own gain with the load it has in the channel.
vinj1 inm1 in1 dc 0 ac 0
vinj2 inm2 in2 dc 0 ac 0

.control
save v(out1) v(out2) v(inm1) v(inm2) v(vrest1) v(vrest2)

* REST
* C1 and C3 block DC, so out2 rests at VREST plus OTA 2's offset and the islands' leakage through R4.
op
let out1_rest_uv = (v(out1) - v(vrest1))*1e6
let out2_rest_uv = (v(out2) - v(vrest2))*1e6
echo "out1_rest_uv = $&out1_rest_uv"
echo "out2_rest_uv = $&out2_rest_uv"

* OTA 1
alter @vinj1[acmag]=1
ac dec 20 0.1 100k
let gain_real = real(-v(out1)/v(inm1))
let gain_imag = imag(-v(out1)/v(inm1))
wrdata ota1_gain.txt gain_real gain_imag

* OTA 2
alter @vinj1[acmag]=0
alter @vinj2[acmag]=1
ac dec 20 0.1 100k
let gain_real = real(-v(out2)/v(inm2))
let gain_imag = imag(-v(out2)/v(inm2))
wrdata ota2_gain.txt gain_real gain_imag
.endc

.end
