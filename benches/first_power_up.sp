swellsense first power-up from every node at 0 V, whole circuit on transistors
.param vdd=2.8 vddl=1.8 tend=2.6

* STIMULUS
* The battery is connected at 0 and VDDL rises over 100 us from 50 us with pd tied to it, so pd is high while the
* logic comes up. pd is released at 1 ms. The electrode is silent. C1 starts empty, so the channel needs several
* hundred milliseconds and some refreshes before detect means anything.
vcell cell 0 pwl(0 0 10u {vdd})
vvddl vddl 0 pwl(0 0 50u 0 150u {vddl})
vpd pd 0 pwl(0 0 50u 0 150u {vddl} 1m {vddl} 1.001m 0)
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vsrc source 0 0

.include frontend.inc

* DETECT EDGES
* As in the channel bench: each rising edge of detect makes one pulse of 10 us * ln 2 on edge.
bcopy copy 0 v='v(detect)'
rlate copy late 10k
clate late 0 1n
bedge edge 0 v='(v(detect) > vddl/2) && (v(late) < vddl/2) ? 1 : 0'

.tran 20u {tend} 0 20u uic
.save v(ready) v(detect) v(edge) v(out1) v(out2) v(rc1) v(rc3) v(hold) v(xchan.vrest1) v(xchan.vrest2) v(xchan.vth)

* SETTLING
* The settling time is the last edge of detect, up or down. The run goes on for at least a second after it, which
* holds a refresh forced 2 s after the one before, and counts any rising edge of detect there.
.meas tran t_last_rise when v(detect)={vddl/2} rise=last
.meas tran t_last_fall when v(detect)={vddl/2} fall=last
.meas tran settle_ms param='max(t_last_rise, t_last_fall)*1e3'
.meas tran quiet_ms param='tend*1e3 - settle_ms'
.meas tran detects integ v(edge) from=1m to={tend}
.meas tran detect_count param='floor(detects/(10k*1n*ln(2)) + 0.5)'
.meas tran t_ready when v(ready)={vddl/2} rise=1
.meas tran ready_ms param='t_ready*1e3'
.meas tran rc1_end find v(rc1) at={tend}
.meas tran vrest1_end find v(xchan.vrest1) at={tend}
.meas tran vrest2_end find v(xchan.vrest2) at={tend}
.end
