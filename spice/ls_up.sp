.subckt ls_up vddl vbat vss in out out_b

* INPUT INVERTER
xip in_b in vddl vddl sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58       ; pulls up at ss with VDDL 1.62 V
xin in_b in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42        ; long for leakage on VDDL

* LATCH
* The pull-downs see only VDDL on their gates, so they are made strong and the loads weak.
xna q_b in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58            ; wins at ss with VDDL 1.62 V and VBAT 2.8 V, long for leakage
xnb q in_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58            ; as xna
xpa q_b q vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42        ; weak load
xpb q q_b vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42        ; weak load

* OUTPUT BUFFERS
* Each output has its own inverter, so a 0.1 pF load does not slow the latch.
xop out q_b vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58         ; 0.1 pF in about 10 ns at ss
xon out q_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42        ; long for leakage
xobp out_b q vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58        ; as xop
xobn out_b q vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       ; as xon

.ends ls_up
