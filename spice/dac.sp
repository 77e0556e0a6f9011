.subckt dac vbat vss vrest1 vrest2 vth rst_b tie tie_b set_b t4_b t3_b t2_b t1_b t0_b

* TOP-PLATE SWITCHES
* Minimum drains on every plate, since their junction leakage droops the held levels. Areas are as drawn, with a
* contacted region 0.45 um long.
* vrest1 has no tie NMOS to take back a PMOS drain's off current, so its reset switch is a stack of two.
xrst1 vrest1 rst_b reset1 vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.189 as=0.0945 pd=1.74 ps=0.87   ; minimum drain on vrest1
xrst1s reset1 rst_b vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.0945 as=0.189 pd=0.87 ps=1.74   ; stacked, cuts the off current to about a third of one L=2 device
xrst vth rst_b vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.189 as=0.189 pd=1.74 ps=1.74        ; minimum drain on vth, L=2 for a few fA off at ff and 70 C; vrest2 is reset through the tie
xtien vrest2 tie vth vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.189 as=0.189 pd=1.74 ps=1.74      ; minimum drain on vrest2, passes the quarter-rail level

* LEAKAGE BALANCE
* The tie's NMOS drain leaks about 25 fA out of vrest2 and vth at ff and 70 C, twenty times what a PMOS drain of
* the same size returns from the n-well at VBAT. The tie PMOS's drain and source regions are therefore widened into
* p+ pads, 2.4 by 2.65 um on vrest2 and 1.5 by 3.25 um on vth, whose junctions to the n-well return what each plate
* loses. vrest1 has no NMOS drain and needs none.
xtiep vrest2 tie_b vth vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=6.549 as=5.064 pd=11 ps=10.4   ; minimum gate, passes vbat during the reset

* BOTTOM-PLATE DRIVERS
xpset1 set1 set_b vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; charges 25 pF in about 1 us; alike for every group
xnset1 set1 set_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; pulls the plates to vss
xpset2 set2 set_b vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; charges 25 pF in about 1 us; alike for every group
xnset2 set2 set_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; pulls the plates to vss
xpt0 t0 t0_b vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; charges 25 pF in about 1 us; alike for every group
xnt0 t0 t0_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; pulls the plates to vss
xpt1 t1 t1_b vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; charges 25 pF in about 1 us; alike for every group
xnt1 t1 t1_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; pulls the plates to vss
xpt2 t2 t2_b vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; charges 25 pF in about 1 us; alike for every group
xnt2 t2 t2_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; pulls the plates to vss
xpt3 t3 t3_b vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; charges 25 pF in about 1 us; alike for every group
xnt3 t3 t3_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; pulls the plates to vss
xpt4 t4 t4_b vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; charges 25 pF in about 1 us; alike for every group
xnt4 t4 t4_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; pulls the plates to vss

* REST ARRAY OF OTA 1
* 32 pF on vrest1: 6.75 units always on vss, 25.25 switched by set. OTA 1's input pair adds about 1.8 pF that the
* refresh charges to VBAT, which lifts the plate by about 0.04 VBAT over an 8 and 24 pattern; the pattern takes
* that back, so the plate lands within 0.005 VBAT of VBAT/4 at every corner (rest_level bench). One unit is
* split into 0.75 and 0.25 pF for the fraction.
xa0 vrest1 vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit: kT/C and leakage droop
xa1 vrest1 vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit: kT/C and leakage droop
xa2 vrest1 vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit: kT/C and leakage droop
xa3 vrest1 vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit: kT/C and leakage droop
xa4 vrest1 vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit: kT/C and leakage droop
xa5 vrest1 vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit: kT/C and leakage droop
xa6 vrest1 vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=16.6 ; trim unit, held part
xa7 vrest1 set1 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=5.51 ; trim unit, switched part
xa8 vrest1 set1 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit
xa9 vrest1 set1 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit
xa10 vrest1 set1 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit
xa11 vrest1 set1 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit
xa12 vrest1 set1 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit
xa13 vrest1 set1 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit
xa14 vrest1 set1 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit
xa15 vrest1 set1 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit
xa16 vrest1 set1 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit
xa17 vrest1 set1 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit
xa18 vrest1 set1 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit
xa19 vrest1 set1 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit
xa20 vrest1 set1 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit
xa21 vrest1 set1 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit
xa22 vrest1 set1 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit
xa23 vrest1 set1 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit
xa24 vrest1 set1 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit
xa25 vrest1 set1 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit
xa26 vrest1 set1 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit
xa27 vrest1 set1 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit
xa28 vrest1 set1 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit
xa29 vrest1 set1 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit
xa30 vrest1 set1 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit
xa31 vrest1 set1 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit
xa32 vrest1 set1 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit

* REST ARRAY OF OTA 2
* 32 pF on vrest2: 6.5 units always on vss, 25.5 switched by set. During the refresh vrest2 is tied to vth, so OTA 2's
* pair and the comparator's gates share 64 pF and lift it less than OTA 1 lifts vrest1. One unit is split in halves.
xb0 vrest2 vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit: kT/C and leakage droop
xb1 vrest2 vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit: kT/C and leakage droop
xb2 vrest2 vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit: kT/C and leakage droop
xb3 vrest2 vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit: kT/C and leakage droop
xb4 vrest2 vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit: kT/C and leakage droop
xb5 vrest2 vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit: kT/C and leakage droop
xb6 vrest2 vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=11.09 ; trim unit, held part
xb7 vrest2 set2 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=11.09 ; trim unit, switched part
xb8 vrest2 set2 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit
xb9 vrest2 set2 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit
xb10 vrest2 set2 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit
xb11 vrest2 set2 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit
xb12 vrest2 set2 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit
xb13 vrest2 set2 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit
xb14 vrest2 set2 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit
xb15 vrest2 set2 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit
xb16 vrest2 set2 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit
xb17 vrest2 set2 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit
xb18 vrest2 set2 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit
xb19 vrest2 set2 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit
xb20 vrest2 set2 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit
xb21 vrest2 set2 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit
xb22 vrest2 set2 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit
xb23 vrest2 set2 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit
xb24 vrest2 set2 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit
xb25 vrest2 set2 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit
xb26 vrest2 set2 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit
xb27 vrest2 set2 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit
xb28 vrest2 set2 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit
xb29 vrest2 set2 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit
xb30 vrest2 set2 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit
xb31 vrest2 set2 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit
xb32 vrest2 set2 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF unit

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
