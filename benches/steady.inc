* ACTIVE STEADY STATE
* The run starts in power-down with the external capacitors, both islands and every top plate near the levels that
* a long active period leaves. A refresh puts each rest plate up to 0.005 VBAT (14 mV) from VBAT/4, which is more
* than one boosted recharge moves C1 and C5. So from the end of the first refresh (tfirst + 0.3 ms) to tfirst + 2.1 ms,
* past the end of its boost, ideal trackers hold the inner nodes of C1 and C5 at vrest1 and that of C3 at vrest2, and
* the channel's fine recharge takes each island to its own offset after them. They are bench parts on board nodes only, draw nothing from vbat, and open long before the first ready.
bprime1 track1 0 v='v(xchan.vrest1)'
bprime5 track5 0 v='v(xchan.vrest1)'
bprime3 track3 0 v='v(xchan.vrest2)'
sprime1 rc1 track1 primed 0 prime_switch
sprime5 n5 track5 primed 0 prime_switch
sprime3 rc3 track3 primed 0 prime_switch
vprimed primed 0 pwl(0 0 {tfirst+0.3m} 0 {tfirst+0.301m} 1 {tfirst+2.1m} 1 {tfirst+2.101m} 0)
.model prime_switch sw vt=0.5 vh=0.1 ron=100 roff=1e15
.ic v(rc1)={vdd/4} v(n5)={vdd/4} v(in1)={vdd/4} v(out1)={vdd/4} v(rc3)={vdd/4} v(in2)={vdd/4} v(out2)={vdd/4}
+ v(xchan.vrest1)={vdd/4} v(xchan.vrest2)={vdd/4} v(xchan.vth)={vdd/4}
