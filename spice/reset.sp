.subckt reset vss vrest in1 out1 in2 out2 hold join

* HOLD SWITCHES
* Every node held here sits near vrest, a quarter of the battery, so NMOS switches pass it at any corner.
xi1 in1 hold held vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42   ; minimum junctions on the held nodes
xo1 out1 hold held vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; minimum junctions on the held nodes
xi2 in2 hold held vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42   ; minimum junctions on the held nodes
xo2 out2 hold held vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; minimum junctions on the held nodes

* JOIN
xj held join vrest vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42   ; one minimum drain on vrest

.ends reset
