.subckt ota vbat vss inp inm out vbp vbn pd

* INPUT PAIR
* The pair wells are tied to the tail node, so the pair stays saturated with its gates at VBAT/4.
* Offset matters little here, since C1 and C3 block it; what the hold leaves of it decays before ready.
xtail tail vbp vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58            ; unit PMOS, 20 nA
xinm1 mirror inm tail tail sky130_fd_pr__pfet_g5v0d10v5 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58        ; weak inversion, 400 um2 a side; small, as its gate charge loads VREST
xinm2 mirror inm tail tail sky130_fd_pr__pfet_g5v0d10v5 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58        ; finger of the inm side
xinp1 vi inp tail tail sky130_fd_pr__pfet_g5v0d10v5 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58            ; weak inversion, 400 um2 a side; small, as its gate charge loads VREST
xinp2 vi inp tail tail sky130_fd_pr__pfet_g5v0d10v5 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58            ; finger of the inp side

* POWER-DOWN CLAMPS
* In power-down the tail and the pair drains are held at vss. The pair's gate charge on VREST then depends on
* VREST alone while the refresh swings it to VBAT and back, so every refresh lands on the same rest level. A floating tail couples the
* swing into the inverting input and makes the rest level depend on how long the channel was powered down.
xclamp tail pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42          ; minimum, long for leakage
xclampi vi pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42          ; pair drains too, for the same reason
xclampm mirror pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42        ; pair drains too, for the same reason

* VI CATCH
* When stage 2 is driven hard the mirror side turns off, vi would rise to the tail and the tail to vbat, and the
* pair's gate would kick VREST by tens of mV, which stage 1 amplifies back into stage 2. This PMOS, with its gate
* on vbn, catches vi near 1.5 V, so the tail stays near its working level. At rest vi sits within 0.1 V of vbn and
* the catch passes nothing that moves the offset.
xcatch vss vbn vi vi sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58                ; 10 nA at Vsg near 0.8 V, off at rest

* FIRST-STAGE LOAD
* Four 20 um devices in series act as one of L = 80 um. Moderate inversion and a large area keep the
* load's noise and mismatch below those of the pair.
xdiode1 mirror mirror diode1 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; quarter of L = 80 um
xdiode2 diode1 mirror diode2 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; quarter of L = 80 um
xdiode3 diode2 mirror diode3 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; quarter of L = 80 um
xdiode4 diode3 mirror vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58      ; quarter of L = 80 um
xload1 vi mirror load1 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58         ; matches the diode
xload2 load1 mirror load2 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58      ; matches the diode
xload3 load2 mirror load3 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58      ; matches the diode
xload4 load3 mirror vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58        ; matches the diode

* CLASS AB DRIVER
* Output transconductance is (k + h*m) = 16 times that of xsense, with k = 6, h = 2 and m = 5.
* That gain grows with h*m*Is while k mostly sets the quiescent current, so m = 5 and k = 6 give
* the phase margin into 50 pF within the current budget.
xsense drive vi foot vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    ; Vgs close to the load's, for low offset
xsource1 isource vbp vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58      ; two units in series, Is = 10 nA
xsource2 drive vbp isource vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58     ; second unit
xsplit drive drive foot vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58         ; takes Is - Ia
xcopy1 pgate drive foot vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58         ; h = 2
xcopy2 pgate drive foot vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58         ; h = 2
* The diode source stays on vbat, so pgate stays high and the pull-ups stay off in power-down.
xpdiode pgate pgate vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58       ; weak inversion at 9 nA

* OUTPUT
xup1 out pgate head vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58            ; m = 5, copies of the diode
xup2 out pgate head vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58            ; m = 5
xup3 out pgate head vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58            ; m = 5
xup4 out pgate head vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58            ; m = 5
xup5 out pgate head vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58            ; m = 5
xdown1 out vi foot vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      ; k = 6, copies of xsense
xdown2 out vi foot vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      ; k = 6
xdown3 out vi foot vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      ; k = 6
xdown4 out vi foot vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      ; k = 6
xdown5 out vi foot vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      ; k = 6
xdown6 out vi foot vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      ; k = 6

* POWER-DOWN SWITCHES
* Both bias lines go to their off rails in power-down, which opens these and leaves out floating.
* In operation they sit deep in triode and drop a few mV, so they cost no headroom.
xfoot foot vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58             ; 6 mV at 60 nA, off leakage under 1 pA
xhead1 head vbp vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58         ; 1 mV at the pull-up current
xhead2 head vbp vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58         ; one per pull-up
xhead3 head vbp vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58         ; one per pull-up
xhead4 head vbp vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58         ; one per pull-up
xhead5 head vbp vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58         ; one per pull-up

* COMPENSATION
xrz vi zero vss sky130_fd_pr__res_xhigh_po w=0.35 l=80                                                   ; 0.6 MOhm, about 1/gm of the output
xcc zero out sky130_fd_pr__cap_mim_m3_1 w=17 l=17                                                        ; 0.6 pF, GBW near 50 kHz

.ends ota
