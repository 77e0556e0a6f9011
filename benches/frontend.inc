* BENCH REFERENCE
* A PMOS mirror on its own copy of the battery feeds iref, so the channel's vbat current excludes it.
vref vref 0 {vdd}
iref_src refd 0 20n
xrefd refd refd vref vref sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrefo iref refd vref vref sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* RAILS
rbat cell vbat 100
cbat vbat 0 100n
vvddl vddl 0 {vddl}

* CHANNEL
.include ../spice/swellsense.sp
xchan vbat 0 vddl iref in1 out1 in2 out2 cmp_b bias_en hold join rst tie set t4 t3 t2 t1 t0 swellsense

* EXTERNAL NETWORK
rel source e1 1k
c1 e1 n1 100n
r1a n1 n5 150k
c5 n5 0 10.6n
r1b n5 in1 150k
r2 out1 in1 11.8meg
c3 out1 n3 1.14n
r3 n3 in2 2meg
r4 out2 in2 46.5meg
cl out2 0 50p

* OPERATING POINT
* With gmin at 1e-15 S the switched nodes leave the operating point nearly singular; a 1e15 Ohm shunt on every node
* lets it converge and leaks 0.8 fA from VREST, about 25 uV/s.
.option rshunt=1e15

* SEQUENCER
.include logic.inc

* ACTIVE STEADY STATE
* The run starts in power-down with the external capacitors, the hold node and both top plates near the levels
* that a long active period leaves. The rest level that a refresh gives lies some tens of millivolts above VBAT/4,
* since the OTA and comparator inputs add to the top plates, so from the first bias release until tprime
* (after the first ready) ideal trackers hold the inner nodes of C1, C5 and C3 at VREST. They leave each stage off by
* its OTA's offset times its DC noise gain when they open. They are bench parts on board nodes only, draw nothing
* from vbat, and open before any detect or wake-up is judged.
bprime1 track1 0 v='v(xchan.vrest)'
bprime5 track5 0 v='v(xchan.vrest)'
bprime3 track3 0 v='v(xchan.vrest)'
sprime1 n1 track1 primed 0 prime_switch
sprime5 n5 track5 primed 0 prime_switch
sprime3 n3 track3 primed 0 prime_switch
vprimed primed 0 pwl(0 0 {tprime0} 0 {tprime0+1u} 1 {tprime} 1 {tprime+1u} 0)
.model prime_switch sw vt=0.5 vh=0.1 ron=100 roff=1e15
.ic v(n1)={vdd/4} v(n5)={vdd/4} v(n3)={vdd/4} v(xchan.xreset.held)={vdd/4} v(xchan.vrest)={vdd/4} v(xchan.vth)={vdd/4}
