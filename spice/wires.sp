* Estimated wire loads of the nets between blocks; the wiring inside each drawn block comes from its extraction.
* Pin nets carry a pad's share.
cw_vrest1 vrest1 vss 60f
cw_vrest2 vrest2 vss 60f
cw_vth vth vss 40f
cw_in1 in1 vss 200f
cw_out1 out1 vss 200f
cw_rc1 rc1 vss 200f
cw_in2 in2 vss 200f
cw_out2 out2 vss 200f
cw_rc3 rc3 vss 200f
cw_vbp vbp vss 30f
cw_vbn vbn vss 30f
cw_cmp cmp vss 10f
cw_hold hold_h vss 20f
cw_recharge recharge_h vss 20f
cw_boost boost_h vss 10f
cw_boostb boost_hb vss 10f
cw_rst rst_hb vss 10f
cw_tie tie_h vss 10f
cw_tieb tie_hb vss 10f
cw_set set_hb vss 10f
cw_t4 t4_hb vss 10f
cw_t3 t3_hb vss 10f
cw_t2 t2_hb vss 10f
cw_t1 t1_hb vss 10f
cw_t0 t0_hb vss 10f
