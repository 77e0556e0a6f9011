.subckt reset vss in1 out1 rc1 in2 out2 rc3 hold recharge boost

* HOLD SWITCHES
* hold ties each OTA's inverting input to its output, so each OTA runs as a follower on its own island.
* Only the R1b and R3 currents pass here, so minimum devices do.
xi1 in1 hold out1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42   ; island 1, small charge onto in1
xi2 in2 hold out2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42   ; island 2, small charge onto in2

* RECHARGE PATHS
* The follower drives C1 and C3 through these. The resistor puts a zero from the path and C1 below the follower's
* crossover, which a switch alone would leave too high at normal bias. An island above the follower's level is
* pulled down with the follower side as source, so NMOS alone passes every case.
xp1 out1 path1 vss sky130_fd_pr__res_xhigh_po w=0.69 l=2                                             ; 6.3 kOhm at tt
xr1 rc1 recharge path1 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; 3.3 kOhm at ss, 0 C, 2.0 V

* ISLAND 2 PATH
* C3 is 19 times smaller than C1, and OTA 2 also carries the 50 pF load, so no single resistor serves both phases.
* At normal bias the zero of xp3 and C3 must sit below the follower's crossover near 6 kHz; boosted, the
* crossover moves to about 55 kHz, where that resistor leaves OTA 2 nearly alone on 50 pF, so boost bypasses it.
xp3 out2 path3 vss sky130_fd_pr__res_xhigh_po w=0.69 l=30                                            ; 95 kOhm at tt, zero near 1.5 kHz
xpb3 out2 bypass3 vss sky130_fd_pr__res_xhigh_po w=0.69 l=4                                          ; 12.6 kOhm at tt, boosted path
xb3 bypass3 boost path3 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; as xr1
xr3 rc3 recharge path3 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; as xr1

.ends reset
