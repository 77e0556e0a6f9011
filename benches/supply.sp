swellsense supply current in power-down and when active, whole circuit on transistors
.param vdd=2.8 vddl=1.8 tfirst=20m

* STIMULUS
* Power-down at the active steady state (steady.inc) until 20 ms, then a wake-up at code 0. A 1.0 mV standard
* triangle at 35 ms raises detect, so the sequencer refreshes under hold 62.5 ms after detect falls (near 110 ms).
* The active window runs from the release of pd to 130 ms and holds both refreshes, each with its boost.
vcell cell 0 {vdd}
vvddl vddl 0 {vddl}
vpd pd 0 pwl(0 0 1n {vddl} 20m {vddl} 20.001m 0)
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vsrc source 0 pwl(0 0 35m 0 37m 1.0m 50m 0)

.include frontend.inc
.include steady.inc

* CURRENTS
.tran 20u 130m 0 20u uic
.save i(vcell) v(ready) v(hold) v(detect)
.meas tran i_pd avg i(vcell) from=10m to=20m
.meas tran i_act avg i(vcell) from=20m to=130m
.meas tran i_pd_na param='-i_pd*1e9'
.meas tran ready_end find v(ready) at=130m
* The active refresh must fall inside the window, or the figure would leave it out; it then reads 1 mA.
.meas tran t_refresh when v(hold)={vddl/2} rise=1 from=30m
.meas tran refresh_in_window param='(t_refresh > 30m) && (t_refresh < 120m)'
.meas tran i_active_na param='refresh_in_window ? -i_act*1e9 : 1e6'
.end
