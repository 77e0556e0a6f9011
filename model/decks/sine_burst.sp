Two 120 Hz sine bursts at one code, below and above the model's threshold, whole circuit on transistors
.param vdd=2.8 vddl=1.8 tfirst=0.2m

* STIMULUS
* Power-down at the active steady state, wake-up at 0.2 ms, then two bursts of a 120 Hz sine at the electrode. Each
* rises over 10 ms, holds its amplitude for 28 ms (the last 17 ms, two periods, are past the settling of C1 and C3)
* and falls over 5 ms. The first, at 0.9 of the model's threshold, starts at 12 ms; the second, at 1.1, at 60 ms.
vcell cell 0 {vdd}
vvddl vddl 0 {vddl}
vpd pd 0 pwl(0 0 1n {vddl} 0.2m {vddl} 0.201m 0)
* CODE SOURCES
* BURST ENVELOPE
bsrc source 0 v='v(envelope)*sin(2*pi*120*time)'

.include ../../benches/frontend.inc
.include ../../benches/steady.inc

* DETECTIONS
* A detect from the first burst has fallen 2 ms after its comparator, before the second window opens.
.tran 20u 105m 0 20u uic
.save v(ready) v(detect) v(out2) v(xchan.vth) v(envelope)
.meas tran ready_at find v(ready) at=12m
.meas tran seen_low max v(detect) from=12m to=60m
.meas tran seen_high max v(detect) from=60m to=105m
.meas tran out2_low max v(out2) from=33m to=50m
.meas tran out2_high max v(out2) from=81m to=98m

* SWING
* out2's rest and VTH before the first burst, and the ratio of the swing that VTH needs to the swing that the first
* burst gave. The first burst's amplitude times this ratio is the threshold that out2's own gain gives, without
* the comparator's offset.
.meas tran out2_rest avg v(out2) from=10m to=12m
.meas tran vth_held find v(xchan.vth) at=11m
.meas tran swing_ratio param='(vth_held - out2_rest)/(out2_low - out2_rest)'
.end
