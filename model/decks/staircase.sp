Staircase of standard triangles at one code around the model's threshold, whole circuit on transistors
.param vdd=2.8 vddl=1.8 tfirst=0.2m

* STIMULUS
* Power-down at the active steady state, wake-up at 0.2 ms, then one standard triangle (2 ms rise, 13 ms fall)
* every 100 ms from 40 ms, from 0.9 to 1.1 of the model's threshold for the code in steps of 2.5%. A detect is
* followed by a refresh under hold that ends about 75 ms after it, before the next triangle.
vcell cell 0 {vdd}
vvddl vddl 0 {vddl}
vpd pd 0 pwl(0 0 1n {vddl} 0.2m {vddl} 0.201m 0)
* CODE SOURCES
* STAIRCASE SOURCE

.include ../../benches/frontend.inc
.include ../../benches/steady.inc

* DETECTIONS
.save v(ready) v(detect) v(out2)
* DETECTION MEASURES
.end
