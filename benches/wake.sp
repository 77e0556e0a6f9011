swellsense wake-up after a period of activity, whole circuit on transistors
.param vdd=2.8 vddl=1.8 tfirst=0.2m case=0
.param tdown={case == 0 ? 1.01 : 40m} tblank={case == 0 ? 100m : 30m}
.param trelease={tdown+tblank} tend={trelease+20m}

* CASES
* 0: a silent electrode after one second of activity, so the plates droop between refreshes as they do in use.
* 1: the battery rises by 10 mV while active, so the wake-up refresh moves both rest plates.
* 2: a 5 mV triangle at the electrode puts out2 at the high rail when pd rises. 3 and 4: 50 mV triangles of
* either sign put out1 at the low and the high rail when pd rises. 5: a silent electrode, for mismatch samples.
* Cases 1 to 5 stay active for 40 ms and powered down for 30 ms. Their figures come from a step, a rail or an offset
* that the refresh and the recharge see alike after 40 ms or a second; the droop over that second, and over 100 ms
* of power-down, is case 0's, at every corner.
.param battery_step={case == 1 ? 10m : 0}
.param pulse={case == 2 ? 5m : case == 3 ? 50m : case == 4 ? -50m : 0}

* STIMULUS
* Power-down at the active steady state (steady.inc), a first wake-up at 0.2 ms on the channel's own recharge,
* activity at code 0 until tdown, a power-down of tblank, and the wake-up under test. The battery step is a ramp of
* 10 ms that ends 18 ms before tdown, after the first ready.
vcell cell 0 pwl(0 {vdd} {tdown-28m} {vdd} {tdown-18m} {vdd+battery_step})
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
* awake is 1 while ready is high and each OTA output lies within 5 mV of its own rest plate.
bdev1 dev1 0 v='abs(v(out1) - v(xchan.vrest1))'
bdev2 dev2 0 v='abs(v(out2) - v(xchan.vrest2))'
bawake awake 0 v='(v(ready) > vddl/2) && (v(dev1) < 5m) && (v(dev2) < 5m) ? 1 : 0'
bdevready devready 0 v='(time > trelease) && (v(ready) > vddl/2) ? max(v(dev1), v(dev2)) : 0'
bearly early 0 v='(v(detect) > vddl/2) && (v(ready) < vddl/2) ? 1 : 0'
bdrop drop 0 v='v(ready) < vddl/2 ? 1 : 0'

* The run goes 0.1 ms past tend, so that a measure at tend never falls past its last point by rounding.
.tran 20u {tend+0.1m} 0 20u uic
.save v(ready) v(detect) v(awake) v(early) v(drop) v(dev1) v(dev2) v(devready) v(xchan.vrest1) v(xchan.vrest2)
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
.meas tran rest1_before find v(xchan.vrest1) at={tdown-10m}
.meas tran rest1_after find v(xchan.vrest1) at={tend}
.meas tran rest2_before find v(xchan.vrest2) at={tdown-10m}
.meas tran rest2_after find v(xchan.vrest2) at={tend}
.end
