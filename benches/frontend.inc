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
rel source e1 1k
c1 e1 rc1 22n
r1a rc1 n5 150k
c5 n5 0 10.6n
r1b n5 in1 150k
r2 out1 in1 12.9meg
c3 out1 rc3 1.14n
r3 rc3 in2 2meg
r4 out2 in2 46.5meg
cl out2 0 50p

* OPERATING POINT
* With gmin at 1e-15 S the switched nodes leave the operating point nearly singular; a 1e15 Ohm shunt on every node
* lets it converge and leaks 0.8 fA from VREST, about 25 uV/s.
.option rshunt=1e15

* SEQUENCER
.include logic.inc
