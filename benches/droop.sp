swellsense rest plates and threshold droop over one second, DAC with its drivers
.param vdd=2.8 vddl=1.8

* gmin is lowered again for this deck alone. At the project's 1e-15 S each junction on a plate carries 2 fA at
* 2.1 V, more than its real leakage at 27 C, and this small circuit converges without it.
.option gmin=1e-18

* RAILS
vcell vbat 0 {vdd}
vvddl vddl 0 {vddl}

* CONTROLS
* The wake-up refresh at code 0, one action per 30 us step, then one second of holding.
vtie tie 0 pwl(0 0 10u 0 10.1u {vddl} 160u {vddl} 160.1u 0)
vset set 0 pwl(0 0 40u 0 40.1u {vddl} 130u {vddl} 130.1u 0)
vt4 t4 0 pwl(0 0 40u 0 40.1u {vddl} 130u {vddl} 130.1u 0)
vt3 t3 0 pwl(0 0 40u 0 40.1u {vddl} 130u {vddl} 130.1u 0)
vt0 t0 0 pwl(0 0 190u 0 190.1u {vddl})
vrst rst 0 pwl(0 0 70u 0 70.1u {vddl} 100u {vddl} 100.1u 0)
vlow low 0 0

xlrst vddl vbat 0 rst rst_h rst_hb ls_up
xltie vddl vbat 0 tie tie_h tie_hb ls_up
xlset vddl vbat 0 set set_h set_hb ls_up
xlt4 vddl vbat 0 t4 t4_h t4_hb ls_up
xlt3 vddl vbat 0 t3 t3_h t3_hb ls_up
xlt2 vddl vbat 0 low t2_h t2_hb ls_up
xlt1 vddl vbat 0 low t1_h t1_hb ls_up
xlt0 vddl vbat 0 t0 t0_h t0_hb ls_up

* DAC AND ITS LOADS
* Nothing else has a junction on any plate: the hold islands are not tied to the rest plates.
xdac vbat 0 vrest1 vrest2 vth rst_hb tie_h tie_hb set_hb t4_hb t3_hb t2_hb t1_hb t0_hb dac
* Wire and gate loads: the OTA inputs and the comparator input draw no gate current in these models.
cvrest1 vrest1 0 60f
cvrest2 vrest2 0 60f
cvth vth 0 100f
.ic v(vrest1)={vdd/4} v(vrest2)={vdd/4} v(vth)={vdd/4}

.tran 10u 1.0005 0 5m
.save v(vrest1) v(vrest2) v(vth)
.meas tran vrest1_start find v(vrest1) at=0.5m
.meas tran vrest2_start find v(vrest2) at=0.5m
.meas tran vth_start find v(vth) at=0.5m
.meas tran vrest1_stop find v(vrest1) at=1.0005
.meas tran vrest2_stop find v(vrest2) at=1.0005
.meas tran vth_stop find v(vth) at=1.0005
.meas tran step_gain param='(vth_start - vrest2_start)/(vdd/32)'
.meas tran vrest1_droop_uv param='(vrest1_stop - vrest1_start)*1e6'
.meas tran vrest2_droop_uv param='(vrest2_stop - vrest2_start)*1e6'
.meas tran vth_droop_uv param='((vth_stop - vrest2_stop) - (vth_start - vrest2_start))*1e6'
.end
