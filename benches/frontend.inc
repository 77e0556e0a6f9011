* BENCH REFERENCE
* A PMOS mirror on its own copy of the battery feeds iref, so the channel's vbat current excludes it.
vref vref 0 {vdd}
iref_src refd 0 20n
xrefd refd refd vref vref sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrefo iref refd vref vref sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* RAILS
rbat cell vbat 100
cbat vbat 0 100n

* CHANNEL
.include ../spice/swellsense.sp
xchan vbat 0 vddl iref in1 out1 rc1 in2 out2 rc3 cmp_b bias_en boost hold recharge rst tie set t4 t3 t2 t1 t0 swellsense

* EXTERNAL NETWORK
.include network.inc

* OPERATING POINT
* With gmin at 1e-15 S the switched nodes leave the operating point nearly singular; a 1e15 Ohm shunt on every node
* lets it converge and leaks 0.8 fA from VREST, about 25 uV/s.
.option rshunt=1e15

* SEQUENCER
.include logic.inc
