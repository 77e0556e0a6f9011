swellsense wake-up after one second of activity, whole circuit on transistors
.param vdd=2.8 vddl=1.8 tprime0=0.6m tprime=48.5m

* STIMULUS
* Power-down at the active steady state (frontend.inc). Two wake-ups at 0.2 and 40 ms, with 20 ms of power-down
* between them, run under the trackers so that the second leaves the state that every later wake-up starts from.
* Then 1.01 s of activity at code 0 with one threshold refresh, 100 ms of power-down from 1.06 s, and the wake-up
* under test at 1.16 s.
vcell cell 0 {vdd}
vpd pd 0 pwl(0 0 1n {vddl} 0.2m {vddl} 0.201m 0 20m 0 20.001m {vddl} 40m {vddl} 40.001m 0
+ 1.06 0 1.060001 {vddl} 1.16 {vddl} 1.160001 0)
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vsrc source 0 0

.include frontend.inc

* WAKE CONDITION
* awake is 1 while ready is high and both OTA outputs lie within 5 mV of the rest level.
bdev1 dev1 0 v='abs(v(out1) - v(xchan.vrest))'
bdev2 dev2 0 v='abs(v(out2) - v(xchan.vrest))'
bawake awake 0 v='(v(ready) > vddl/2) && (v(dev1) < 5m) && (v(dev2) < 5m) ? 1 : 0'
bearly early 0 v='(v(detect) > vddl/2) && (v(ready) < vddl/2) ? 1 : 0'
bdrop drop 0 v='v(ready) < vddl/2 ? 1 : 0'

.tran 20u 1.18 0 20u
.save v(ready) v(detect) v(awake) v(early) v(drop) v(dev1) v(dev2)
.meas tran t_awake when v(awake)=0.5 rise=last
.meas tran awake_end find v(awake) at=1.18
* A channel that is not awake at the end of the run reads 1000 ms.
.meas tran t_wake_ms param='awake_end > 0.5 ? (t_awake - 1.16)*1e3 : 1000'
.meas tran early_s integ v(early) from=0 to=1.18
.meas tran drop_first integ v(drop) from=9m to=20m
.meas tran drop_second integ v(drop) from=49m to=1.06
.meas tran drop_third integ v(drop) from=1.169 to=1.18
.meas tran early_edges param='(early_s > 1n) + (drop_first > 1n) + (drop_second > 1n) + (drop_third > 1n)'
.meas tran dev1_ready find v(dev1) when v(ready)=0.9 rise=last
.meas tran dev2_ready find v(dev2) when v(ready)=0.9 rise=last
.end
