swellsense supply current in power-down and when active, whole circuit on transistors
.param vdd=2.8 vddl=1.8 tprime0=20.6m tprime=28.5m

* STIMULUS
* Power-down at the active steady state (frontend.inc) until 20 ms, then a wake-up at code 0 and 50 ms of activity.
vcell cell 0 {vdd}
vpd pd 0 pwl(0 0 1n {vddl} 20m {vddl} 20.001m 0)
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vsrc source 0 0

.include frontend.inc

* CURRENTS
.tran 20u 70m 0 20u
.save i(vcell) v(ready)
.meas tran i_pd avg i(vcell) from=10m to=20m
.meas tran i_act avg i(vcell) from=20m to=70m
.meas tran i_pd_na param='-i_pd*1e9'
.meas tran i_active_na param='-i_act*1e9'
.meas tran ready_end find v(ready) at=70m
.end
