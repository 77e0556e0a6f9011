.subckt bias vbat vss iref pd pd_b boost boost_b vbp vbn

* REFERENCE
* The series switch opens iref in power-down, so the reference draws nothing.
xsw iref pd_b ref vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58    ; 100 mV drop at 20 nA, any corner
xref ref ref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58       ; unit NMOS diode, 20 nA, long for matching

* PMOS LINE
xmn vbp ref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58        ; 20 nA, 1:1 with the diode
xdp vbp vbp vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58      ; unit PMOS of vbp, 20 or 200 nA

* BOOST
* Nine more units join the vbp diode when boost is high, so every copy of vbp, and vbn through xpn, carries ten
* times its normal current. The switch sits at their sources and takes the full VBAT on its gate, so it passes
* 180 nA with under 1 mV at ss and 2.0 V, where a switch at the vbp node would be near its threshold.
* boost_b is not used; the port keeps the level shifter's pair on this block.
xmb1 vbp ref boost_tail vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit
xmb2 vbp ref boost_tail vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit
xmb3 vbp ref boost_tail vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit
xmb4 vbp ref boost_tail vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit
xmb5 vbp ref boost_tail vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit
xmb6 vbp ref boost_tail vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit
xmb7 vbp ref boost_tail vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit
xmb8 vbp ref boost_tail vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit
xmb9 vbp ref boost_tail vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit
xbs boost_tail boost vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; deep triode at 180 nA

* NMOS LINE
* vbn is copied from vbp rather than taken from the reference diode, so it follows the boost. Nothing feeds
* back from vbn to vbp, so the lines have no loop and need no start-up circuit.
xpn vbn vbp vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58      ; unit copy of vbp, 20 or 200 nA
xdn vbn vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58        ; unit NMOS of vbn

* POWER-DOWN CLAMPS
xcr ref pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42     ; reference diode to vss
xcn vbn pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42     ; vbn to vss
xcp vbp pd_b vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; vbp to vbat

.ends bias
