swellsense three standard triangles at code 0, whole circuit on transistors
.param vdd=2.8 vddl=1.8 tfirst=0.2m

* STIMULUS
* Power-down at the active steady state (steady.inc), wake-up at 0.2 ms, then three 1.0 mV standard
* triangles (2 ms rise, 13 ms fall) at 20, 120 and 220 ms. Each detect is followed by a refresh under hold about
* 70 ms after the triangle, so the second and third triangles also show detection soon after a refresh.
vcell cell 0 {vdd}
vvddl vddl 0 {vddl}
vpd pd 0 pwl(0 0 1n {vddl} 0.2m {vddl} 0.201m 0)
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vsrc source 0 pwl(0 0
+ 20m 0 22m 1.0m 35m 0
+ 120m 0 122m 1.0m 135m 0
+ 220m 0 222m 1.0m 235m 0)

.include frontend.inc
.include steady.inc

* DETECTIONS
.tran 20u 280m 0 20u uic
.save v(ready) v(detect) v(out2)
.meas tran seen1 max v(detect) from=20m to=115m
.meas tran seen2 max v(detect) from=120m to=215m
.meas tran seen3 max v(detect) from=220m to=280m
.meas tran detected param='(seen1 > vddl/2) + (seen2 > vddl/2) + (seen3 > vddl/2)'
.meas tran out2_peak max v(out2) from=20m to=60m
.end
