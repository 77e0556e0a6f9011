Threshold step of every code and its droop over one refresh interval, DAC with its drivers
.param vdd=2.8 vddl=1.8 code=0
.param cycle=30.52u start=10u

* gmin is lowered again for this deck alone, as in the droop bench: at 1e-15 S each junction on a plate would carry
* more than its real leakage at 27 C.
.option gmin=1e-18

* RAILS
vcell vbat 0 {vdd}
vvddl vddl 0 {vddl}

* THRESHOLD CODE
* t = 1 + code, one bit per plate group.
.param level={1 + code}
.param b0={level - 2*floor(level/2)}
.param b1={floor(level/2) - 2*floor(level/4)}
.param b2={floor(level/4) - 2*floor(level/8)}
.param b3={floor(level/8) - 2*floor(level/16)}
.param b4={floor(level/16) - 2*floor(level/32)}

* REFRESH
* The sequencer's edges, one clock cycle apart: tie, set and t = 24 at cycle 0, rst over cycle 1, set and t
* cleared at cycle 3, tie open at cycle 42 and the threshold raised at cycle 43.
.param tc1={start + cycle} tc2={start + 2*cycle} tc3={start + 3*cycle} tc42={start + 42*cycle} tc43={start + 43*cycle}
vtie tie 0 pwl(0 0 {start} 0 {start+0.1u} {vddl} {tc42} {vddl} {tc42+0.1u} 0)
vset set 0 pwl(0 0 {start} 0 {start+0.1u} {vddl} {tc3} {vddl} {tc3+0.1u} 0)
vrst rst 0 pwl(0 0 {tc1} 0 {tc1+0.1u} {vddl} {tc2} {vddl} {tc2+0.1u} 0)
vt4 t4 0 pwl(0 0 {start} 0 {start+0.1u} {vddl} {tc3} {vddl} {tc3+0.1u} 0 {tc43} 0 {tc43+0.1u} {b4*vddl})
vt3 t3 0 pwl(0 0 {start} 0 {start+0.1u} {vddl} {tc3} {vddl} {tc3+0.1u} 0 {tc43} 0 {tc43+0.1u} {b3*vddl})
vt2 t2 0 pwl(0 0 {tc43} 0 {tc43+0.1u} {b2*vddl})
vt1 t1 0 pwl(0 0 {tc43} 0 {tc43+0.1u} {b1*vddl})
vt0 t0 0 pwl(0 0 {tc43} 0 {tc43+0.1u} {b0*vddl})

xlrst vddl vbat 0 rst rst_h rst_hb ls_up
xltie vddl vbat 0 tie tie_h tie_hb ls_up
xlset vddl vbat 0 set set_h set_hb ls_up
xlt4 vddl vbat 0 t4 t4_h t4_hb ls_up
xlt3 vddl vbat 0 t3 t3_h t3_hb ls_up
xlt2 vddl vbat 0 t2 t2_h t2_hb ls_up
xlt1 vddl vbat 0 t1 t1_h t1_hb ls_up
xlt0 vddl vbat 0 t0 t0_h t0_hb ls_up

* DAC AND ITS LOADS
* Wire and gate loads as in the droop bench: the OTA inputs on the rest plates and the comparator input on vth draw no gate
* current in these models.
xdac vbat 0 vrest1 vrest2 vth rst_hb tie_h tie_hb set_hb t4_hb t3_hb t2_hb t1_hb t0_hb dac
cvrest1 vrest1 0 60f
cvrest2 vrest2 0 60f
cvth vth 0 100f
.ic v(vrest1)={vdd/4} v(vrest2)={vdd/4} v(vth)={vdd/4}

.control
save v(vrest2) v(vth)

* EVERY CODE
* The step is read 0.5 ms after the threshold rises and again 2 s later, at the end of a refresh interval.
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code=$c
  reset
  tran 10u 2.0018 0 5m uic
  let step_start = 1e3
  let step_end = 1e3
  meas tran vth_a find v(vth) at=1.8m
  meas tran vrest_a find v(vrest2) at=1.8m
  meas tran vth_b find v(vth) at=2.0018
  meas tran vrest_b find v(vrest2) at=2.0018
  let step_start = vth_a - vrest_a
  let step_end = vth_b - vrest_b
  echo "step_$c = $&step_start"
  echo "step_end_$c = $&step_end"
  destroy all
end
.endc

.end
