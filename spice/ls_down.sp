.subckt ls_down vddl vss in out
xp out in vddl vddl sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58     ; pulls up at ss with VDDL 1.62 V
xn out in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      ; long for leakage on VDDL
.ends ls_down
