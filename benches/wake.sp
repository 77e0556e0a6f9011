swellsense wake-up after one second of activity, whole circuit on transistors
.param vdd=2.8 vddl=1.8 tfirst=0.2m case=0
.param tdown=1.01 trelease={tdown+0.1} tend={trelease+20m}

* CASES
* 0: a silent electrode. 1: the battery rises by 10 mV while active, so the wake-up refresh moves VREST.
* 2: a 5 mV triangle at the electrode puts out2 at the high rail when pd rises. 3 and 4: 50 mV triangles of
* either sign put out1 at the low and the high rail when pd rises.
.param battery_step={case == 1 ? 10m : 0}
.param pulse={case == 2 ? 5m : case == 3 ? 50m : case == 4 ? -50m : 0}

* STIMULUS
* Power-down at the active steady state (steady.inc), a first wake-up at 0.2 ms on the channel's own recharge,
* 1.01 s of activity at code 0, 100 ms of power-down from 1.01 s, and the wake-up under test at 1.11 s.
vcell cell 0 pwl(0 {vdd} {0.3*tdown} {vdd} {0.3*tdown+50m} {vdd+battery_step})
vvddl vddl 0 {vddl}
vpd pd 0 pwl(0 0 1n {vddl} {tfirst} {vddl} {tfirst+1u} 0 {tdown} 0 {tdown+1u} {vddl} {trelease} {vddl} {trelease+1u} 0)
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vsrc source 0 pwl(0 0 {tdown-2m} 0 {tdown} {pulse} {tdown+13m} 0)

.include frontend.inc
.include steady.inc

* WAKE CONDITION
* awake is 1 while ready is high and both OTA outputs lie within 5 mV of the rest level.
bdev1 dev1 0 v='abs(v(out1) - v(xchan.vrest))'
bdev2 dev2 0 v='abs(v(out2) - v(xchan.vrest))'
bawake awake 0 v='(v(ready) > vddl/2) && (v(dev1) < 5m) && (v(dev2) < 5m) ? 1 : 0'
bdevready devready 0 v='(time > trelease) && (v(ready) > vddl/2) ? max(v(dev1), v(dev2)) : 0'
bearly early 0 v='(v(detect) > vddl/2) && (v(ready) < vddl/2) ? 1 : 0'
bdrop drop 0 v='v(ready) < vddl/2 ? 1 : 0'

.tran 20u {tend} 0 20u uic
.save v(ready) v(detect) v(awake) v(early) v(drop) v(dev1) v(dev2) v(devready) v(xchan.vrest)
.meas tran t_awake when v(awake)=0.5 rise=last
.meas tran awake_end find v(awake) at={tend}
* A channel that is not awake at the end of the run reads 1000 ms.
.meas tran t_wake_ms param='awake_end > 0.5 ? (t_awake - trelease)*1e3 : 1000'
.meas tran out_dev_max max v(devready) from={trelease} to={tend}
.meas tran out_dev_mv param='out_dev_max*1e3'
.meas tran early_s integ v(early) from=0 to={tend}
.meas tran drop_first integ v(drop) from=10m to={tdown}
.meas tran drop_second integ v(drop) from={trelease+10m} to={tend}
.meas tran early_edges param='(early_s > 1n) + (drop_first > 1n) + (drop_second > 1n)'
.meas tran dev1_ready find v(dev1) when v(ready)=0.9 rise=last
.meas tran dev2_ready find v(dev2) when v(ready)=0.9 rise=last
.meas tran rest_before find v(xchan.vrest) at={tdown-10m}
.meas tran rest_after find v(xchan.vrest) at={tend}
.end
