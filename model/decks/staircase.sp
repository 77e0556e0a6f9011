Staircase of standard triangles at one code around the model's threshold, whole circuit on transistors
.param vdd=2.8 vddl=1.8 tfirst=0.2m

* STIMULUS
* Power-down at the active steady state, wake-up at 0.2 ms, then one standard triangle (2 ms rise, 13 ms fall)
* every 100 ms from 40 ms, from 0.85 to 1.15 of the model's threshold for the code in steps of 2.5%. A detect is
* followed by a refresh under hold that ends about 75 ms after it, before the next triangle.
vcell cell 0 {vdd}
vvddl vddl 0 {vddl}
vpd pd 0 pwl(0 0 1n {vddl} 0.2m {vddl} 0.201m 0)
* CODE SOURCES
* STAIRCASE SOURCE

.include ../../benches/frontend.inc
.include ../../benches/steady.inc

* DETECTIONS
.tran 20u 1.34 0 20u uic
.save v(ready) v(detect) v(out2)
.meas tran seen0 max v(detect) from=40m to=135m
.meas tran seen1 max v(detect) from=140m to=235m
.meas tran seen2 max v(detect) from=240m to=335m
.meas tran seen3 max v(detect) from=340m to=435m
.meas tran seen4 max v(detect) from=440m to=535m
.meas tran seen5 max v(detect) from=540m to=635m
.meas tran seen6 max v(detect) from=640m to=735m
.meas tran seen7 max v(detect) from=740m to=835m
.meas tran seen8 max v(detect) from=840m to=935m
.meas tran seen9 max v(detect) from=940m to=1035m
.meas tran seen10 max v(detect) from=1040m to=1135m
.meas tran seen11 max v(detect) from=1140m to=1235m
.meas tran seen12 max v(detect) from=1240m to=1335m
.end
