swellsense DAC plates after a wake-up refresh at code c, with the gate loads of both OTAs and the comparator
.param vdd=2.8 vddl=1.8
.param code=0
.param cycle=30.52u start=10u

* RAILS AND REFERENCE
vcell vbat 0 {vdd}
vvddl vddl 0 {vddl}
vref vref 0 {vdd}
iin refd 0 20n
xrp refd refd vref vref sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xro iref refd vref vref sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* WAKE-UP EDGES
* The sequencer's table from power-down: tie, set and t = 24 at cycle 0, rst over cycle 1, set and t cleared at
* cycle 3, bias released with boost at cycle 4, boost off at 40, tie open at 42, t = c + 1 at 43. The plates are
* read at cycle 199, when recharge opens.
.param tc1={start+cycle} tc2={start+2*cycle} tc3={start+3*cycle} tc4={start+4*cycle} tc40={start+40*cycle}
.param tc42={start+42*cycle} tc43={start+43*cycle} tc199={start+199*cycle}
.param units={code+1}
.param bit0={units - 2*floor(units/2)} bit1={floor(units/2) - 2*floor(units/4)} bit2={floor(units/4) - 2*floor(units/8)}
.param bit3={floor(units/8) - 2*floor(units/16)} bit4={floor(units/16) - 2*floor(units/32)}
vtie tie 0 pwl(0 0 {start} 0 {start+0.1u} {vddl} {tc42} {vddl} {tc42+0.1u} 0)
vset set 0 pwl(0 0 {start} 0 {start+0.1u} {vddl} {tc3} {vddl} {tc3+0.1u} 0)
vrst rst 0 pwl(0 0 {tc1} 0 {tc1+0.1u} {vddl} {tc2} {vddl} {tc2+0.1u} 0)
vt4 t4 0 pwl(0 0 {start} 0 {start+0.1u} {vddl} {tc3} {vddl} {tc3+0.1u} 0 {tc43} 0 {tc43+0.1u} {vddl*bit4})
vt3 t3 0 pwl(0 0 {start} 0 {start+0.1u} {vddl} {tc3} {vddl} {tc3+0.1u} 0 {tc43} 0 {tc43+0.1u} {vddl*bit3})
vt2 t2 0 pwl(0 0 {tc43} 0 {tc43+0.1u} {vddl*bit2})
vt1 t1 0 pwl(0 0 {tc43} 0 {tc43+0.1u} {vddl*bit1})
vt0 t0 0 pwl(0 0 {tc43} 0 {tc43+0.1u} {vddl*bit0})
vbias bias_en 0 pwl(0 0 {tc4} 0 {tc4+0.1u} {vddl})
vboost boost 0 pwl(0 0 {tc4} 0 {tc4+0.1u} {vddl} {tc40} {vddl} {tc40+0.1u} 0)
vhigh high 0 {vddl}

xlbias vddl vbat 0 bias_en bias_en_h bias_en_hb ls_up
xlboost vddl vbat 0 boost boost_h boost_hb ls_up
xlhold vddl vbat 0 high hold_h hold_hb ls_up
xlrst vddl vbat 0 rst rst_h rst_hb ls_up
xltie vddl vbat 0 tie tie_h tie_hb ls_up
xlset vddl vbat 0 set set_h set_hb ls_up
xlt4 vddl vbat 0 t4 t4_h t4_hb ls_up
xlt3 vddl vbat 0 t3 t3_h t3_hb ls_up
xlt2 vddl vbat 0 t2 t2_h t2_hb ls_up
xlt1 vddl vbat 0 t1 t1_h t1_hb ls_up
xlt0 vddl vbat 0 t0 t0_h t0_hb ls_up

* DAC AND ITS GATE LOADS
* Both OTAs run as followers on their islands through the reset block, as in a wake-up, so each input pair's
* gate charge moves with its tail as it does in the channel. The comparator compares island 2 with VTH.
xdac vbat 0 vrest1 vrest2 vth rst_hb tie_h tie_hb set_hb t4_hb t3_hb t2_hb t1_hb t0_hb dac
xbias vbat 0 iref bias_en_hb bias_en_h boost_h boost_hb vbp vbn bias
xota1 vbat 0 vrest1 in1 out1 vbp vbn bias_en_hb ota
xota2 vbat 0 vrest2 in2 out2 vbp vbn bias_en_hb ota
xreset 0 in1 out1 rc1 in2 out2 rc3 hold_h hold_h boost_h reset
c1 rc1 0 22n
c3 rc3 0 1.14n
xcmp vbat 0 out2 vth cmp vbp vbn bias_en_hb bias_en_h comparator
cwire1 vrest1 0 60f
cwire2 vrest2 0 60f
cwireth vth 0 40f
.ic v(rc1)={vdd/4} v(in1)={vdd/4} v(out1)={vdd/4} v(rc3)={vdd/4} v(in2)={vdd/4} v(out2)={vdd/4}
+ v(vrest1)={vdd/4} v(vrest2)={vdd/4} v(vth)={vdd/4}

.tran 2u {tc199} 0 2u uic
.save v(vrest1) v(vrest2) v(vth)
.meas tran vrest1_end find v(vrest1) at={tc199}
.meas tran vrest2_end find v(vrest2) at={tc199}
.meas tran vth_end find v(vth) at={tc199}
.meas tran rest1_ratio param='vrest1_end/vdd'
.meas tran rest2_ratio param='vrest2_end/vdd'
.meas tran step_gain param='(vth_end - vrest2_end)/(units*vdd/32)'
.meas tran rest1_error_lsb param='abs(vrest1_end/(vdd/32) - 8)'
.meas tran rest2_error_lsb param='abs(vrest2_end/(vdd/32) - 8)'
.meas tran vth_error_lsb param='abs(vth_end/(vdd/32) - 9 - code)'
.meas tran error_lsb param='max(max(rest1_error_lsb, rest2_error_lsb), vth_error_lsb)'
.end
