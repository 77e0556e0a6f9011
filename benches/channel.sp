swellsense channel: code 0 then code 15, whole circuit on transistors
.param vdd=2.8 vddl=1.8 tprime0=0.6m tprime=8.5m

* STIMULUS
* The run starts in power-down at the active steady state (frontend.inc) and wakes at 0.2 ms.
* Code 0: a 5 mV battery step at 20 ms (no detect), a 1.0 mV triangle at 70 ms (detect).
* pd pulse from 130 ms to 150 ms with the code moved to 15, then 1.0 mV triangles at 180 and 280 ms
* (no detect) and 6.4 mV triangles at 380 and 480 ms (detect).
vcell cell 0 pwl(0 {vdd} 20m {vdd} 20.001m {vdd+0.005})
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

* DECISIONS
.tran 20u 545m 0 20u
.meas tran ready_a find v(ready) at=19m
.meas tran ready_b find v(ready) at=179m
.meas tran seen_step max v(detect) from=20m to=65m
.meas tran seen_small0 max v(detect) from=70m to=125m
.meas tran seen_small15a max v(detect) from=180m to=275m
.meas tran seen_small15b max v(detect) from=280m to=375m
.meas tran seen_large15a max v(detect) from=380m to=475m
.meas tran seen_large15b max v(detect) from=480m to=545m
.meas tran wrong_decisions param='(ready_a < vddl/2) + (ready_b < vddl/2) + (seen_step > vddl/2) + (seen_small0 < vddl/2)
+ + (seen_small15a > vddl/2) + (seen_small15b > vddl/2) + (seen_large15a < vddl/2) + (seen_large15b < vddl/2)'
.meas tran out2_rest find v(out2) at=65m
.meas tran vth_code15 find v(xchan.vth) at=175m
.meas tran vrest_end find v(xchan.vrest) at=545m

.save v(ready) v(detect) v(out2) v(out1) v(xchan.vth) v(xchan.vrest)
.end
