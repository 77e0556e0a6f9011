.subckt reset vss vrest in1 out1 in2 out2 hold join

* HOLD SWITCHES
* Every node held here sits near vrest, a quarter of the battery, so NMOS switches pass it at any corner.
* L = 2 um keeps their off current near a femtoampere at ff and 70 C, where 0.5 um leaks tens of pA.
xi1 in1 hold held vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42   ; minimum junctions on in1
xo1 out1 hold held vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; minimum junctions on out1
xi2 in2 hold held vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42   ; minimum junctions on in2
xo2 out2 hold held vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; minimum junctions on out2

* JOIN
xj held join vrest vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; one minimum drain on vrest, long for leakage

.ends reset
