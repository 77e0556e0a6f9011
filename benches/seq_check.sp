sequencer co-simulation under ngspice with kit cells on every output
.param vddl=1.8

* STIMULUS
* pd is released at 100 us with code 5, and the comparator gives one 100 us pulse at 10 ms, after ready.
vvddl vddl 0 {vddl}
vpd pd 0 pwl(0 0 1n {vddl} 100u {vddl} 100.01u 0)
vc0 c0 0 {vddl}
vc1 c1 0 0
vc2 c2 0 {vddl}
vc3 c3 0 0
vcmp_b cmp_b 0 pwl(0 {vddl} 10m {vddl} 10.00001m 0 10.1m 0 10.10001m {vddl})

.include logic.inc

* LOADS
cbias_en bias_en 0 5f ; about one level-shifter gate
cboost boost 0 5f ; about one level-shifter gate
chold hold 0 5f ; about one level-shifter gate
crecharge recharge 0 5f ; about one level-shifter gate
crst rst 0 5f ; about one level-shifter gate
ctie tie 0 5f ; about one level-shifter gate
cset set 0 5f ; about one level-shifter gate
ct0 t0 0 5f ; about one level-shifter gate
ct1 t1 0 5f ; about one level-shifter gate
ct2 t2 0 5f ; about one level-shifter gate
ct3 t3 0 5f ; about one level-shifter gate
ct4 t4 0 5f ; about one level-shifter gate
cready ready 0 5f ; about one level-shifter gate
cdetect detect 0 5f ; about one level-shifter gate

.tran 1u 13m
.save v(bias_en) v(boost) v(hold) v(recharge) v(rst) v(tie) v(set) v(t0) v(t1) v(t2) v(t3) v(t4) v(ready)
+ v(detect)

* EDGE TIMES
* Times in seconds. Code 5 gives threshold code 6, so t1 and t2 rise at the threshold step and t0 stays low.
.meas tran rst_rise when v(rst)={vddl/2} rise=1
.meas tran bias_en_rise when v(bias_en)={vddl/2} rise=1
.meas tran tie_fall when v(tie)={vddl/2} fall=1
.meas tran t1_rise when v(t1)={vddl/2} rise=1
.meas tran boost_fall when v(boost)={vddl/2} fall=1
.meas tran recharge_fall when v(recharge)={vddl/2} fall=1
.meas tran hold_fall when v(hold)={vddl/2} fall=1
.meas tran ready_rise when v(ready)={vddl/2} rise=1
.meas tran detect_rise when v(detect)={vddl/2} rise=1
.meas tran detect_fall when v(detect)={vddl/2} fall=1

* THRESHOLD CODE
* Read on the five t lines, a check of d_cosim's bit order.
.meas tran t0_level find v(t0) at=12.5m
.meas tran t1_level find v(t1) at=12.5m
.meas tran t2_level find v(t2) at=12.5m
.meas tran t3_level find v(t3) at=12.5m
.meas tran t4_level find v(t4) at=12.5m
.meas tran threshold_code param='(t0_level + 2*t1_level + 4*t2_level + 8*t3_level + 16*t4_level)/vddl'

* CYCLES
.meas tran step_after_boost_cycles param='(t1_rise - boost_fall)*32768'
.meas tran tie_after_boost_cycles param='(tie_fall - boost_fall)*32768'
.meas tran hold_after_recharge_cycles param='(hold_fall - recharge_fall)*32768'
.meas tran settle_cycles param='(ready_rise - hold_fall)*32768'
.meas tran detect_cycles param='(detect_rise - 10m)*32768'
.meas tran detect_hold_cycles param='(detect_fall - 10.1m)*32768'
.end
