.subckt dac vbat vss vrest vth rst_b tie tie_b set_b t4_b t3_b t2_b t1_b t0_b

* TOP-PLATE SWITCHES
* Minimum drains on both top plates, since their junction leakage droops the held levels.
xrst vth rst_b vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42      ; minimum drain on vth; L=2 cuts its off current to a few fA at ff and 70 C
xtien vrest tie vth vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42     ; minimum drain on vrest, passes the quarter-rail level
xtiep vrest tie_b vth vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum drain on vrest, passes vbat during the reset

* LEAKAGE BALANCE
* The tie's NMOS drain leaks about 16 fA out of each plate at ff and 70 C, twenty times what a PMOS drain of the
* same size returns from the n-well at VBAT. Each of these PMOS has every terminal on its plate, so it adds only a
* p+ junction to the n-well, sized to return what the plate loses. At 27 C every junction here leaks under 0.1 fA.
xbalr vrest vrest vrest vbat sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58   ; returns the tie's loss on vrest
xbalt vth vth vth vbat sky130_fd_pr__pfet_g5v0d10v5 w=3.5 l=0.5 ad=1.015 as=1.015 pd=7.58 ps=7.58       ; on vth, where rst's PMOS already returns part

* BOTTOM-PLATE DRIVERS
xpset set set_b vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; charges 24 pF in about 1 us; alike for every group
xnset set set_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; pulls the plates to vss
xpt0 t0 t0_b vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; charges 24 pF in about 1 us; alike for every group
xnt0 t0 t0_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; pulls the plates to vss
xpt1 t1 t1_b vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; charges 24 pF in about 1 us; alike for every group
xnt1 t1 t1_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; pulls the plates to vss
xpt2 t2 t2_b vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; charges 24 pF in about 1 us; alike for every group
xnt2 t2 t2_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; pulls the plates to vss
xpt3 t3 t3_b vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; charges 24 pF in about 1 us; alike for every group
xnt3 t3 t3_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; pulls the plates to vss
xpt4 t4 t4_b vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; charges 24 pF in about 1 us; alike for every group
xnt4 t4 t4_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; pulls the plates to vss

* REST ARRAY
* 32 units of 1 pF on vrest: 8 always on vss, 24 switched by set.
xr0 vrest vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit: kT/C and leakage droop
xr1 vrest vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit: kT/C and leakage droop
xr2 vrest vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit: kT/C and leakage droop
xr3 vrest vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit: kT/C and leakage droop
xr4 vrest vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit: kT/C and leakage droop
xr5 vrest vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit: kT/C and leakage droop
xr6 vrest vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit: kT/C and leakage droop
xr7 vrest vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit: kT/C and leakage droop
xr8 vrest set sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit: kT/C and leakage droop
xr9 vrest set sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit: kT/C and leakage droop
xr10 vrest set sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit: kT/C and leakage droop
xr11 vrest set sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit: kT/C and leakage droop
xr12 vrest set sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit: kT/C and leakage droop
xr13 vrest set sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit: kT/C and leakage droop
xr14 vrest set sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit: kT/C and leakage droop
xr15 vrest set sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit: kT/C and leakage droop
xr16 vrest set sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit: kT/C and leakage droop
xr17 vrest set sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit: kT/C and leakage droop
xr18 vrest set sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit: kT/C and leakage droop
xr19 vrest set sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit: kT/C and leakage droop
xr20 vrest set sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit: kT/C and leakage droop
xr21 vrest set sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit: kT/C and leakage droop
xr22 vrest set sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit: kT/C and leakage droop
xr23 vrest set sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit: kT/C and leakage droop
xr24 vrest set sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit: kT/C and leakage droop
xr25 vrest set sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit: kT/C and leakage droop
xr26 vrest set sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit: kT/C and leakage droop
xr27 vrest set sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit: kT/C and leakage droop
xr28 vrest set sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit: kT/C and leakage droop
xr29 vrest set sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit: kT/C and leakage droop
xr30 vrest set sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit: kT/C and leakage droop
xr31 vrest set sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit: kT/C and leakage droop

* THRESHOLD ARRAY
* 32 units of 1 pF on vth: one always on vss, then binary groups of 1, 2, 4, 8 and 16 units.
xh0 vth vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit: kT/C and leakage droop
xh1 vth t0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit: kT/C and leakage droop
xh2 vth t1 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit: kT/C and leakage droop
xh3 vth t1 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit: kT/C and leakage droop
xh4 vth t2 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit: kT/C and leakage droop
xh5 vth t2 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit: kT/C and leakage droop
xh6 vth t2 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit: kT/C and leakage droop
xh7 vth t2 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit: kT/C and leakage droop
xh8 vth t3 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit: kT/C and leakage droop
xh9 vth t3 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit: kT/C and leakage droop
xh10 vth t3 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit: kT/C and leakage droop
xh11 vth t3 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit: kT/C and leakage droop
xh12 vth t3 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit: kT/C and leakage droop
xh13 vth t3 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit: kT/C and leakage droop
xh14 vth t3 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit: kT/C and leakage droop
xh15 vth t3 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit: kT/C and leakage droop
xh16 vth t4 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit: kT/C and leakage droop
xh17 vth t4 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit: kT/C and leakage droop
xh18 vth t4 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit: kT/C and leakage droop
xh19 vth t4 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit: kT/C and leakage droop
xh20 vth t4 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit: kT/C and leakage droop
xh21 vth t4 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit: kT/C and leakage droop
xh22 vth t4 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit: kT/C and leakage droop
xh23 vth t4 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit: kT/C and leakage droop
xh24 vth t4 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit: kT/C and leakage droop
xh25 vth t4 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit: kT/C and leakage droop
xh26 vth t4 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit: kT/C and leakage droop
xh27 vth t4 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit: kT/C and leakage droop
xh28 vth t4 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit: kT/C and leakage droop
xh29 vth t4 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit: kT/C and leakage droop
xh30 vth t4 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit: kT/C and leakage droop
xh31 vth t4 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit: kT/C and leakage droop

.ends dac
