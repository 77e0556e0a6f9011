.subckt swellsense vbat vss vddl iref in1 out1 rc1 in2 out2 rc3 cmp_b bias_en boost hold recharge rst tie set t4 t3 t2 t1 t0

* LEVEL SHIFTERS
xlbias vddl vbat vss bias_en bias_en_h bias_en_hb ls_up
xlboost vddl vbat vss boost boost_h boost_hb ls_up
xlhold vddl vbat vss hold hold_h hold_hb ls_up
xlrecharge vddl vbat vss recharge recharge_h recharge_hb ls_up
xlrst vddl vbat vss rst rst_h rst_hb ls_up
xltie vddl vbat vss tie tie_h tie_hb ls_up
xlset vddl vbat vss set set_h set_hb ls_up
xlt4 vddl vbat vss t4 t4_h t4_hb ls_up
xlt3 vddl vbat vss t3 t3_h t3_hb ls_up
xlt2 vddl vbat vss t2 t2_h t2_hb ls_up
xlt1 vddl vbat vss t1 t1_h t1_hb ls_up
xlt0 vddl vbat vss t0 t0_h t0_hb ls_up

* BIAS
xbias vbat vss iref bias_en_hb bias_en_h boost_h boost_hb vbp vbn bias

* AMPLIFIER
* Each OTA rests on a plate of its own, so a railed stage kicks only its own rest and its own loop pulls it back.
xota1 vbat vss vrest1 in1 out1 vbp vbn bias_en_hb ota
xota2 vbat vss vrest2 in2 out2 vbp vbn bias_en_hb ota
xclamp vbat vss in2 out2 vbp vbn bias_en_hb clamp
xreset vss in1 out1 rc1 in2 out2 rc3 hold_h recharge_h boost_h reset

* THRESHOLD
xdac vbat vss vrest1 vrest2 vth rst_hb tie_h tie_hb set_hb t4_hb t3_hb t2_hb t1_hb t0_hb dac
xcmp vbat vss out2 vth cmp vbp vbn bias_en_hb bias_en_h comparator
xldown vddl vss cmp cmp_b ls_down

* ESTIMATED WIRE LOADS
.include wires.sp

.ends swellsense
