.subckt comparator vbat vss inp inm out vbp vbn pd pd_b

* NMOS PAIR
xtn1 tn1 vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58              ; two units in series, 10 nA
xtn2 tn vbn tn1 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58               ; unit
xn1 dn1 inp tn vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58               ; 100 um2 for offset, wide for headroom at level 9
xn2 dn2 inm tn vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58               ; as xn1
xpd1 dn1 dn1 vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58           ; 64 um2 for offset
xpd2 dn2 dn2 vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58           ; as xpd1

* PMOS PAIR
* The wells sit on the common source, which keeps the pair on up to level 16 at 2.0 V.
xtp1 tp1 vbp vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58            ; two units in series, 10 nA
xtp2 tp vbp tp1 vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58              ; unit
xp1 dp1 inp tp tp sky130_fd_pr__pfet_g5v0d10v5 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58                ; 100 um2 for offset, wide for headroom at level 24
xp2 dp2 inm tp tp sky130_fd_pr__pfet_g5v0d10v5 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58                ; as xp1
xnda1 dp1 dp1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58             ; four units, 64 um2 for offset
xnda2 dp1 dp1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58             ; unit
xnda3 dp1 dp1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58             ; unit
xnda4 dp1 dp1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58             ; unit
xndb1 dp2 dp2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58             ; as xnda
xndb2 dp2 dp2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58             ; unit
xndb3 dp2 dp2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58             ; unit
xndb4 dp2 dp2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58             ; unit

* CROSSED MIRRORS
xcp1 cp dn2 vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58            ; two in series copy half of xpd2
xcp2 cn dn2 cp vbat sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58              ; as xcp1
xcnd1 cn cn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58               ; three units, 48 um2 for offset
xcnd2 cn cn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58               ; unit
xcnd3 cn cn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58               ; unit
xcn1 cx dp2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58               ; two of four units copy half of xndb
xcn2 cx dp2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58               ; unit
xcpd cx cx vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58             ; as xpd1

* OUTPUT BRANCH
* The NMOS side of o1 is kept small. Large drains in triode at the low rail hold o1 back
* on a rising edge, so these are units and not the stacks used on the PMOS side.
xou1 ou dn1 vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58            ; two in series copy half of xpd1
xou2 o1 dn1 ou vbat sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58              ; as xou1
xou3 o1 cx vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58             ; 1:1 with xcpd
xod1 o1 dp1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58               ; two of four units copy half of xnda
xod2 o1 dp1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58               ; unit
xoc1 o1 cn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58                ; 1:1 with xcnd
xoc2 o1 cn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58                ; unit
xoc3 o1 cn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58                ; unit

* PAIR CLAMPS
* In power-down the NMOS pair's tail is held at vbat and the PMOS pair's at vss, which keeps both pairs off
* and makes their gate charge on VTH the same at every wake-up refresh, when VTH is tied to VREST.
xclampn tn pd_b vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42      ; minimum, long for leakage
xclampp tp pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42           ; minimum, long for leakage

* POWER-DOWN CLAMP
xclamp o1 pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     ; minimum, only holds o1 low

* INVERTERS
* The first inverter takes its pull-up through a vbp unit, which limits its crowbar current
* to 20 nA while o1 dwells near the threshold. In power-down xhold keeps o2 high.
xsp o2p vbp vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58             ; unit, 20 nA
xi1p o2 o1 o2p vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42        ; small gate load on o1
xi1n o2 o1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42         ; small gate load on o1
xhold o2 pd_b vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum, only holds o2 high
xi2p out o2 vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58           ; drives ls_down and wiring
xi2n out o2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      ; minimum

.ends comparator
