.subckt bias vbat vss iref pd pd_b vbp vbn

* REFERENCE
* The series switch opens iref in power-down, so the reference draws nothing.
xsw iref pd_b vbn vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; 100 mV drop at 20 nA, any corner
xdn vbn vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58       ; unit NMOS of vbn, 20 nA, long for matching

* PMOS LINE
xmn vbp vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58       ; 20 nA, 1:1 with the diode
xdp vbp vbp vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58     ; unit PMOS of vbp, 20 nA

* POWER-DOWN CLAMPS
xcn vbn pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42    ; vbn to vss
xcp vbp pd_b vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; vbp to vbat

.ends bias
