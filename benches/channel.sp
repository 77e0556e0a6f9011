swellsense channel: code 0 then code 15, whole circuit on transistors
.param vdd=2.8 vddl=1.8 tfirst=0.2m

* STIMULUS
* The run starts in power-down at the active steady state (steady.inc) and wakes at 0.2 ms.
* Code 0: a 5 mV battery step at 20 ms (no detect), a 1.0 mV triangle at 70 ms (detect).
* pd pulse from 130 ms to 150 ms with the code moved to 15, then 1.0 mV triangles at 180 and 280 ms
* (no detect) and 6.4 mV triangles at 380 and 480 ms (detect). The first 6.4 mV detect is followed by a refresh
* under hold near 455 ms, inside the window of the first large triangle.
vcell cell 0 pwl(0 {vdd} 20m {vdd} 20.001m {vdd+0.005})
vvddl vddl 0 {vddl}
vpd pd 0 pwl(0 0 1n {vddl} 0.2m {vddl} 0.201m 0 130m 0 130.001m {vddl} 150m {vddl} 150.001m 0)
vc0 c0 0 pwl(0 0 140m 0 140.001m {vddl})
vc1 c1 0 pwl(0 0 140m 0 140.001m {vddl})
vc2 c2 0 pwl(0 0 140m 0 140.001m {vddl})
vc3 c3 0 pwl(0 0 140m 0 140.001m {vddl})
vsrc source 0 pwl(0 0
+ 70m 0 72m 1.0m 85m 0
+ 180m 0 182m 1.0m 195m 0
+ 280m 0 282m 1.0m 295m 0
+ 380m 0 382m 6.4m 395m 0
+ 480m 0 482m 6.4m 495m 0)

.include frontend.inc
.include steady.inc

* DETECT EDGES
* A copy of detect through 10 us makes one pulse of 10 us * ln 2 on edge for each rising edge, so the integral of
* edge over a window, divided by that, counts the detects in it. The copy loads nothing of the channel.
bcopy copy 0 v='v(detect)'
rlate copy late 10k
clate late 0 1n
bedge edge 0 v='(v(detect) > vddl/2) && (v(late) < vddl/2) ? 1 : 0'

* DECISIONS
* The windows cover all the time after each ready: no detect from the battery step (20 ms) or without signal, one
* for the code-0 triangle, none for the two 1.0 mV triangles at code 15, one for each 6.4 mV triangle.
.tran 20u 545m 0 20u uic
.meas tran ready_a find v(ready) at=10m
.meas tran ready_b find v(ready) at=160m
.meas tran edges_step integ v(edge) from=10m to=70m
.meas tran edges_small0 integ v(edge) from=70m to=130m
.meas tran edges_small15 integ v(edge) from=160m to=380m
.meas tran edges_large15a integ v(edge) from=380m to=480m
.meas tran edges_large15b integ v(edge) from=480m to=545m
.meas tran detects_step param='floor(edges_step/(10k*1n*ln(2)) + 0.5)'
.meas tran detects_small0 param='floor(edges_small0/(10k*1n*ln(2)) + 0.5)'
.meas tran detects_small15 param='floor(edges_small15/(10k*1n*ln(2)) + 0.5)'
.meas tran detects_large15a param='floor(edges_large15a/(10k*1n*ln(2)) + 0.5)'
.meas tran detects_large15b param='floor(edges_large15b/(10k*1n*ln(2)) + 0.5)'
.meas tran wrong_decisions param='(ready_a < vddl/2) + (ready_b < vddl/2) + detects_step + abs(detects_small0 - 1)
+ + detects_small15 + abs(detects_large15a - 1) + abs(detects_large15b - 1)'
.meas tran out2_rest find v(out2) at=65m
.meas tran vth_code15 find v(xchan.vth) at=175m
.meas tran vrest2_end find v(xchan.vrest2) at=545m

.save v(ready) v(detect) v(edge) v(out2) v(xchan.vth) v(xchan.vrest2)
.end
