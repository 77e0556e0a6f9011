.subckt clamp vbat vss in2 out2 vbp vbn pd

* GATE BIAS
* The replica is four devices in series of the clamp device's length, so the gate follows the clamp device
* over process. vbn is not used; the port keeps the bias lines together on this block.
xsource1 feed vbp vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58          ; two units in series, 10 nA
xsource2 gate vbp feed vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58          ; second unit
xreplica1 gate gate stack1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; W/L of 1/256 of the clamp device
xreplica2 stack1 gate stack2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; quarter of the replica
xreplica3 stack2 gate stack3 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; quarter of the replica
xreplica4 stack3 gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58    ; quarter of the replica

* CLAMP DEVICE
* Forward current falls a decade for about 85 mV of out2, from 1 nA near 0.3 V to a few picoamperes at 0.5 V.
* At rest in2 and out2 meet and only junction leakage flows.
xpass1 in2 gate source vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58        ; four fingers, about 240 nA with the source at 0.1 V
xpass2 in2 gate source vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58        ; finger
xpass3 in2 gate source vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58        ; finger
xpass4 in2 gate source vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58        ; finger

* DEGENERATION
* OTA 2 is not stable into 50 pF at a feedback factor much above its own 1/24. Without these 10 MOhm the clamp's
* transconductance into in2, about I/36 mV, raises it some forty times and the stage oscillates near 15 kHz.
xdeg1 source deg1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=170                                                ; 1.25 MOhm at tt
xdeg2 deg1 deg2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=170                                                  ; 1.25 MOhm
xdeg3 deg2 deg3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=170                                                  ; 1.25 MOhm
xdeg4 deg3 deg4 vss sky130_fd_pr__res_xhigh_po w=0.35 l=170                                                  ; 1.25 MOhm
xdeg5 deg4 deg5 vss sky130_fd_pr__res_xhigh_po w=0.35 l=170                                                  ; 1.25 MOhm
xdeg6 deg5 deg6 vss sky130_fd_pr__res_xhigh_po w=0.35 l=170                                                  ; 1.25 MOhm
xdeg7 deg6 deg7 vss sky130_fd_pr__res_xhigh_po w=0.35 l=170                                                  ; 1.25 MOhm
xdeg8 deg7 out2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=170                                                  ; 1.25 MOhm

* POWER-DOWN
xoff gate pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42              ; gate to vss, clamp device off

.ends clamp
