swellsense threshold refreshes with a silent electrode, whole circuit on transistors
.param vdd=2.8 vddl=1.8 tprime0=0.6m tprime=8.5m

* STIMULUS
* Power-down at the active steady state (frontend.inc), wake-up at 0.2 ms at code 0, then 2.1 s with no signal,
* which holds two threshold refreshes, one second apart from ready.
vcell cell 0 {vdd}
vpd pd 0 pwl(0 0 1n {vddl} 0.2m {vddl} 0.201m 0)
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vsrc source 0 0

.include frontend.inc

* REFRESHES
.tran 20u 2.1 0 20u
.save v(detect) v(ready) v(out2) v(xchan.vrest) v(xchan.vth)
.meas tran seen max v(detect) from=10m to=2.1
.meas tran false_detects param='seen > vddl/2'
.meas tran rest_before find v(xchan.vrest) at=1.0
.meas tran rest_after find v(xchan.vrest) at=1.02
.meas tran step_before find par('v(xchan.vth) - v(xchan.vrest)') at=1.0
.meas tran step_after find par('v(xchan.vth) - v(xchan.vrest)') at=1.02
.meas tran rest_shift_uv param='(rest_after - rest_before)*1e6'
.meas tran step_shift_mv param='(step_after - step_before)*1e3'
.meas tran out2_swing max par('abs(v(out2) - v(xchan.vrest))') from=1.0 to=1.1
.end
