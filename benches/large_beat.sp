swellsense one large standard triangle at code 0, whole circuit on transistors
.param vdd=2.8 vddl=1.8 tfirst=0.2m
.param amp=5

* STIMULUS
* Power-down at the active steady state (steady.inc), wake-up at 0.2 ms, then one standard triangle (2 ms rise,
* 13 ms fall) of amp millivolts at 20 ms, either sign. The run covers the refresh that follows detect and
* 80 ms after it.
vcell cell 0 {vdd}
vvddl vddl 0 {vddl}
vpd pd 0 pwl(0 0 1n {vddl} 0.2m {vddl} 0.201m 0)
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vsrc source 0 pwl(0 0 20m 0 22m {amp*1m} 35m 0)

.include frontend.inc
.include steady.inc

* DETECT EDGES
bcopy copy 0 v='v(detect)'
rlate copy late 10k
clate late 0 1n
bedge edge 0 v='(v(detect) > vddl/2) && (v(late) < vddl/2) ? 1 : 0'

.tran 20u 180m 0 20u uic
.save v(ready) v(detect) v(edge) v(out1) v(out2)
.meas tran ready_start find v(ready) at=19m
.meas tran edge_area integ v(edge) from=19m to=180m
.meas tran detect_edges param='floor(edge_area/(10k*1n*ln(2)) + 0.5)'
.meas tran last_rise when v(detect)={vddl/2} rise=last
.meas tran last_edge_ms param='(last_rise - 20m)*1e3'
.meas tran out1_high max v(out1) from=20m to=100m
.meas tran out1_low min v(out1) from=20m to=100m
.meas tran out2_high max v(out2) from=20m to=100m
.meas tran out2_low min v(out2) from=20m to=100m
.end
