swellsense threshold refreshes while active, whole circuit on transistors
.param vdd=2.8 vddl=1.8 tfirst=0.2m tend=2.15

* STIMULUS
* Power-down at the active steady state (steady.inc) and a wake-up at 0.2 ms at code 0. The electrode is silent
* until 1.95 s, then a 1 mV, 400 Hz interference holds cmp high for most of each period, so detect stays high, and the
* refresh that the sequencer forces 2 s after the wake-up (about 2.010 s) runs under it. The interference stops about 3 ms
* after that refresh closes hold; detect then falls, and a second refresh follows 62.5 ms later (about 2.09 s).
vcell cell 0 {vdd}
vvddl vddl 0 {vddl}
vpd pd 0 pwl(0 0 1n {vddl} 0.2m {vddl} 0.201m 0)
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
bsrc source 0 v='(time > 1.95) && (time < 2.0125) ? 1m*sin(2*pi*400*(time - 1.95)) : 0'

.include frontend.inc
.include steady.inc

* REFRESH WINDOWS
* since is the time since hold last opened, in volts: 1 V/s while hold is low, discharged while it is high.
* The blind window of a refresh ends when ready would rise, 99 cycles (3.02 ms) after hold opens.
csince since 0 1
bsince 0 since i='v(hold) < vddl/2 ? 1 : -1e6*v(since)'
bdev2 dev2 0 v='abs(v(out2) - v(xchan.vrest2))'

* DETECT EDGES
* As in the channel bench: each rising edge of detect makes one pulse of 10 us * ln 2 on edge.
bcopy copy 0 v='v(detect)'
rlate copy late 10k
clate late 0 1n
bedge edge 0 v='(v(detect) > vddl/2) && (v(late) < vddl/2) ? 1 : 0'

* REST STEPS
* A first-order high-pass of 1 ms on a copy of each rest plate shows a step at its full size, while a droop of
* 80 uV/s reads 0.08 uV. It is read only while the amplifier is live, the last refresh is 20 ms past and the electrode is silent.
* hold on the logic side ends the window, since VREST moves on the very edge that starts a refresh.
bvrest1 vrest1_copy 0 v='v(xchan.vrest1)'
chp1 vrest1_copy vrest1_hp 1u
rhp1 vrest1_hp 0 1k
bvrest2 vrest2_copy 0 v='v(xchan.vrest2)'
chp2 vrest2_copy vrest2_hp 1u
rhp2 vrest2_hp 0 1k
blive live_step 0 v='(v(ready) > vddl/2) && (v(hold) < vddl/2) && (v(since) > 20m) && ((time < 1.95) || (time > 2.03)) ? max(abs(v(vrest1_hp)), abs(v(vrest2_hp))) : 0'

.tran 20u {tend} 0 20u uic
.save v(detect) v(ready) v(hold) v(out2) v(xchan.vrest1) v(xchan.vrest2) v(xchan.vth) v(since) v(dev2) v(edge) v(live_step)

* REFRESHES
* hold closes for the first time after the wake-up at the forced refresh and for the second time after detect falls.
.meas tran t_forced when v(hold)={vddl/2} rise=1 from=10m
.meas tran t_after_detect when v(hold)={vddl/2} rise=2 from=10m
.meas tran detect_at_forced find v(detect) when v(hold)={vddl/2} rise=1 from=10m
.meas tran refresh_gap param='t_after_detect - t_forced'
.meas tran missed_cases param='(t_forced < 2.0) + (t_forced > 2.02) + (detect_at_forced < vddl/2) + (refresh_gap < 0.05)'

* FALSE DETECTS
* None while the electrode is silent before the interference, none after the forced refresh's blind window.
.meas tran edges_silent integ v(edge) from=10m to=1.95
.meas tran edges_after integ v(edge) from=2.025 to={tend}
.meas tran false_detects param='floor((edges_silent + edges_after)/(10k*1n*ln(2)) + 0.5)'

* REST AT THE END OF EACH BLIND WINDOW
.meas tran dev2_forced find v(dev2) when v(since)=3.05m rise=2
.meas tran dev2_after_detect find v(dev2) when v(since)=3.05m rise=3
.meas tran out2_dev_mv param='max(dev2_forced, dev2_after_detect)*1e3'

* REST STEPS WHILE LIVE
.meas tran rest_step_max max v(live_step) from=10m to={tend}
.meas tran rest_step_uv param='rest_step_max*1e6'
.meas tran step_before find par('v(xchan.vth) - v(xchan.vrest2)') at=1.9
.meas tran step_end find par('v(xchan.vth) - v(xchan.vrest2)') at={tend}
.end
