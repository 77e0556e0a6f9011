# swellsense datasheet

swellsense is the sensing channel of an implantable pacemaker on SKY130. Two class AB Miller OTAs form two inverting
stages around an external network with a gain of 660 at 120 Hz, between corner frequencies of 70 and 200 Hz. A
comparator compares the second stage's output with a threshold from a 5-bit capacitive DAC, and a sequencer on the
1.8 V logic rail raises `detect` on each heartbeat. During every wake-up each OTA runs as a follower on its own hold
island and recharges the coupling capacitor of its stage, so the channel starts at its own rest after any power-down.
Every analog block is drawn and simulated from its extracted layout; the top level is still a schematic, with
estimated wire loads between blocks.

## Pins

| pin | direction | domain | function |
|---|---|---|---|
| vbat | supply | 2.0 to 2.8 V | battery |
| vss | supply | 0 V | ground |
| vddl | supply | 1.62 to 1.98 V | logic rail |
| iref | input | vbat | 20 nA reference current, sunk by the chip; opened in power-down |
| in1, out1 | analog | vbat | stage-1 inverting input and output |
| rc1 | analog | vbat | inner node of C1, recharged from out1 during a wake-up or refresh |
| in2, out2 | analog | vbat | stage-2 inverting input and output (50 pF load) |
| rc3 | analog | vbat | node between C3 and R3, recharged from out2 during a wake-up or refresh |
| clk | input | vddl | 32.768 kHz |
| pd | input | vddl | power-down, asynchronous, active high |
| c[3:0] | input | vddl | sensitivity code |
| ready | output | vddl | high once the channel has woken up |
| detect | output | vddl | high on a heartbeat, for at least 2 ms |

Inside the channel the analog top (the subcircuit swellsense, spice/swellsense.sp) joins the sequencer. The analog
top's cmp_b is low on a beat. One sky130_fd_sc_hd__inv_1 on VDDL drives the sequencer's cmp from it, and every other
control of the analog top (bias_en, boost, hold, recharge, rst, tie, set and t4 to t0) comes uninverted from the
sequencer output of the same name (t4 to t0 from t[4:0]).

## External network

| part | value | role |
|---|---|---|
| R_el | 1 kOhm | electrode and lead |
| C1 | 22 nF | coupling capacitor; its inner node is rc1 |
| R1a, R1b | 150 kOhm each | stage-1 input, split |
| C5 | 10.6 nF | midpoint of R1a and R1b to vss, 200 Hz low-pass |
| R2 | 12.9 MOhm | stage-1 feedback |
| C3, R3 | 1.14 nF, 2 MOhm | stage-2 input, 70 Hz high-pass; the node between them is rc3 |
| R4 | 46.5 MOhm | stage-2 feedback |
| C_L | 50 pF | load on out2 |

## Operation

Each stage rests on a plate of its own: OTA 1 on vrest1 and OTA 2 on vrest2, the top plates of two 32 pF arrays of
MIM capacitors. The threshold VTH is the top plate of a third array of 32 units of 1 pF, whose bottom plates are
binary groups of 1, 2, 4, 8 and 16 units. A refresh ties every top plate to VBAT (vrest2 through the tie to VTH) with
about three quarters of the bottom plates at VBAT, releases them and takes every bottom plate to VSS. The rest arrays
switch 25.25 units (vrest1) and 25.5 units (vrest2) rather than 24, which takes back the charge that each OTA's input
pair stores on its plate, so both plates land within 0.005 VBAT of VBAT/4. The tie then opens and the threshold array
raises 1+c units, which sets VTH - vrest2 to (1+c) VBAT/32 within the plate's gate load.

A kick that a railed stage gives its rest plate through its input pair stays in that stage and pulls its output
back from the rail. A feedback clamp across stage 2 conducts from in2 to out2 once out2 falls to about 0.1 V, so OTA
2 stays in its loop when a large signal drives out2 toward VSS, and the positive half-wave, which the comparator
sees, keeps its linear height.

In power-down every bias line is at its off rail and iref is open. The reset block closes hold, which ties in1 to out1
and in2 to out2, and recharge, which adds rc1 and rc3. Each island floats with its capacitor and keeps its charge.
ready and detect are low.

After pd is released and passes a two-flop synchroniser, the sequencer takes one action on each clock edge. Edge 0
comes two or three clock periods after the release.

| edge | action |
|---|---|
| 0 | tie closes, bottom plates of every array to about three quarters at VBAT |
| 1, 2 | rst closes and opens (top plates to VBAT) |
| 3 | every bottom plate to VSS |
| 4 | bias released with boost: each OTA follows its rest plate on its island with ten times its bias (coarse recharge) |
| 40 | boost ends (fine recharge) |
| 42 | tie opens |
| 43 | threshold array raises 1+c units; c is taken only when two successive synchronised samples agree |
| 199 | recharge opens |
| 200 | hold opens, each OTA in its own loop |
| 299 | ready rises, 9.2 ms after the release and 3.02 ms after hold opens |
| 300 on | detect follows cmp and falls after cmp has been low for 2 ms |

The DAC is refreshed again while the channel is active, under hold. A refresh starts 2048 cycles (62.5 ms) after
detect falls, and 65536 cycles (2 s) after the previous one whatever detect does. It closes hold and recharge, stops
the bias, clears the threshold array and runs the table above from edge 0 to edge 299 with ready high. detect keeps
its level through this blind window of about 9.3 ms and follows cmp again after it.

## Interface rules

- pd must be high while VDDL comes up, because the sequencer is defined only once pd has cleared it.
- At the first power-up C1 is empty, and detect can rise falsely for several hundred milliseconds after the first
  release of pd. The controller must ignore detect for 500 ms after the first release.
- A refresh while active blinds the channel for about 9.3 ms, ending about 75 ms after detect falls, which lies in
  the ventricular refractory period. A refresh forced by the 2 s interval blinds it for the same time wherever it
  falls.
- A large beat can give two detect edges. One standard triangle at code 0 of 5 or 20 mV gave two, the second 18.8 to
  21.9 ms after the triangle's start, and one of -20 mV gave one, 7.2 to 7.7 ms after it, at every corner (`make
  large-beats` on commit ee16bac). The second edge falls after the triangle has ended, 15 ms after its start, so the
  controller's refractory period after a sensed beat must cover it: at least 25 ms, and a period of 66 ms or more
  covers it with room.
- c may change at any time. A new code is taken only when two successive synchronised samples agree, and reaches the
  threshold array at the next refresh.

## Wake-up timing

From the release of pd, ready rises at edge 299, 9.2 ms later at 32.768 kHz (2 or 3 clock periods of synchroniser,
then 300 edges). Both OTA outputs were within 5 mV of rest by then at every corner, after a power-down that began at
rest, after a 10 mV rise of the battery between two refreshes, and after one that began with out2 or out1 at a rail.
The channel is blind from the release to ready; detect stays low and ready high from then on.

![Wake-up](img/wake.png)

## Threshold

The input threshold of code c is the amplitude of a 120 Hz sine at the electrode that trips the comparator,
(VTH - Vout2 + Vos) / |H(120 Hz)|, where Vout2 is out2 at rest and Vos the comparator's offset, taken as its trip
point less VTH. The specification's threshold is (c+1) VDD/(32 x 660), and the model's error stays within 15% of it
plus 40 uV at every code (model_threshold_nominal 0.110 to 0.120, and model_threshold 0.278 to 0.284 at mean plus
three sigma of 20 samples, CI command on commit cde8d25).

The model (model/channel.py) computes the threshold of every code from parameters that block decks make at the same
corner and mismatch sample: each OTA's open-loop gain into its real load (as a table over frequency), the DAC's step
at every code after a refresh and 2 s later, the comparator's offset at every threshold level, and the rest of out2.
The network's values are those of the benches. Each stage's gain is -Zf/Zi reduced by its loop gain, and the
standard triangle's threshold follows through the channel's transfer function. The records of every code at every
corner, and the electrode-referred noise spectrum, are in Model records (`make records`).

For a code whose swing at out2 exceeds the rest (code 8 and above at the top of the range), the negative half-wave
of a sine at threshold reaches the clamp. The model then finds the threshold from a time-domain run of stage 2 with
OTA 2's gain and output rails, the clamp's measured current against out2 (clamp deck) and C3's charge, and the
clamp keeps it within 0.002% of the linear threshold at every corner. Without the clamp the same equations put code
15 at 1.24 of its linear threshold.

The comparator's offset is judged at levels 9, 16 and 24 from 30 mismatch samples at each corner (comparator_offset in
Results, on the drawn comparator). Since 30 samples know a sigma only to about 25%, `make offset-samples` ran 300
samples of the drawn comparator at ss_cold and level 24, the case with the widest spread on the schematic: the mean
and three sigma span -9.92 to 9.60 mV (a sigma of 3.25 mV; single samples from -8.50 to 10.06 mV) against the limit
of 15 mV, on commit ee16bac.

On transistors, the sine_codes bench runs the whole circuit at codes 0, 7, 12 and 15 with a 120 Hz burst at 0.9 and
one at 1.1 of the model's threshold at the corner. Every burst at 0.9 passed without a detect and every burst at 1.1
raised one, at every corner. The table gives the model's threshold and the threshold that out2's own swing in the
0.9 burst gives (VTH less out2's rest over that swing, times the burst's amplitude, without the comparator's
offset), in uV, from the CI command on commit cde8d25.

| code | tt, model | tt, transistors | tt, bracket | ss_cold, model | ss_cold, transistors | ss_cold, bracket | ff_hot, model | ff_hot, transistors | ff_hot, bracket |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 125.4 | 130.5 | held | 91.5 | 93.0 | held | 125.6 | 131.3 | held |
| 7 | 1037.0 | 1041.3 | held | 742.4 | 743.4 | held | 1042.1 | 1047.7 | held |
| 12 | 1688.2 | 1689.9 | held | 1207.2 | 1207.1 | held | 1696.8 | 1700.0 | held |
| 15 | 2080.9 | 2076.6 | held | 1485.8 | 1484.5 | held | 2090.1 | 2089.0 | held |

![Threshold against code](img/threshold.png)

Thresholds in uV, just after a refresh, from the model at each corner without mismatch (`make records` on commit
a3e6c57, and `make plots` on the same files), with the transistors' standard-triangle threshold at three codes.

| code | specification, 2.8 V | tt | specification, 2.0 V | ss_cold | ff_hot | standard triangle, tt, model | standard triangle, tt, transistors |
|---|---|---|---|---|---|---|---|
| 0 | 132.6 | 126.6 | 94.7 | 92.1 | 127.0 | 213 | 216 |
| 1 | 265.2 | 257.0 | 189.4 | 185.4 | 258.1 | 433 |  |
| 2 | 397.7 | 387.4 | 284.1 | 278.6 | 389.3 | 653 |  |
| 3 | 530.3 | 517.9 | 378.8 | 371.7 | 520.4 | 872 |  |
| 4 | 662.9 | 648.3 | 473.5 | 464.7 | 651.5 | 1092 |  |
| 5 | 795.5 | 778.7 | 568.2 | 557.7 | 782.7 | 1312 |  |
| 6 | 928.0 | 909.1 | 662.9 | 650.7 | 913.8 | 1531 |  |
| 7 | 1060.6 | 1039.5 | 757.6 | 743.7 | 1045.0 | 1751 | 1729 |
| 8 | 1193.2 | 1169.9 | 852.3 | 836.7 | 1176.1 | 1971 |  |
| 9 | 1325.8 | 1300.3 | 947.0 | 929.9 | 1307.2 | 2190 |  |
| 10 | 1458.3 | 1430.7 | 1041.7 | 1023.1 | 1438.4 | 2410 |  |
| 11 | 1590.9 | 1561.1 | 1136.4 | 1116.2 | 1569.5 | 2630 |  |
| 12 | 1723.5 | 1691.5 | 1231.1 | 1209.3 | 1700.6 | 2849 |  |
| 13 | 1856.1 | 1822.2 | 1325.8 | 1302.3 | 1831.8 | 3070 |  |
| 14 | 1988.6 | 1953.8 | 1420.5 | 1395.3 | 1963.0 | 3291 |  |
| 15 | 2121.2 | 2085.5 | 1515.2 | 1488.2 | 2095.0 | 3513 | 3469 |

The transistor figures come from one whole-circuit run at each code with a staircase of standard triangles from 0.9
to 1.1 of the model's threshold in steps of 2.5%; the figure lies midway between the last step missed and the first
detected, so it is known to 1.25%.

## Noise

The electrode-referred noise comes from the network's resistors and both OTAs, each OTA's input noise taken from
.noise of the OTA alone. The model gives 8.77 uVrms from 70 to 200 Hz at tt, 8.39 at ss_cold and 9.93 at ff_hot, and
the densities below (`make records` on commit a3e6c57); the noise bench's .noise of the whole network is in the
results.

| frequency (Hz) | tt (nV/sqrt(Hz)) | ss_cold | ff_hot |
|---|---|---|---|
| 10 | 827 | 795 | 911 |
| 70 | 649 | 622 | 732 |
| 120 | 724 | 693 | 820 |
| 200 | 920 | 880 | 1044 |
| 1000 | 3606 | 3446 | 4109 |

## Current budget

The battery current at tt, 2.8 V and 27 C. The block figures are the plan's budget, checked against the bench
figures named beside them; the total is the supply bench's.

| item | current | checked by |
|---|---|---|
| bias block (reference copy and two lines) | 44 nA | bias_check |
| two OTAs | 2 x 85 nA | ota_loop |
| comparator | 35 nA | budget |
| stage-2 clamp | 11 nA | clamp_check (clamp_bias) |
| level shifters, DAC and leakage | under 10 nA | ls_check |
| one refresh with its boost | about 2.2 uA for 1.1 to 2 ms, 4.4 nC, plus up to 1.2 nC onto an island: about 5 nA at one refresh a second, 90 to 110 nA in a 50 ms window that holds one | supply |
| supply bench, 110 ms active holding two refreshes | 300.8 nA (CI command on commit cde8d25) | active_current |

## Characteristics

Figures from the CI command (`make test`: `signoff run` of the channel's configuration and of each drawn block's own)
on commit cde8d25, 2026-12-24, from 03:41 to 04:04 UTC. tt is 2.8 V and 27 C; ss_cold is 2.0 V and 0 C with high
passives; ff_hot is 2.8 V and 70 C with low passives. Every analog block is simulated from its extracted layout
(capacitance only) in every bench.

| parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| OTA quiescent current, each (nA) | 85.0 | 75.7 | 87.0 |
| OTA open-loop gain, gain-20 stage into 50 pF (dB) | 76.6 | 75.6 | 75.8 |
| OTA gain-bandwidth (kHz) | 51.1 | 44.5 | 51.4 |
| gain at 120 Hz, electrode to out2, transistors (noise bench) | 668.7 | 669.3 | 664.6 |
| 3 dB edges of the channel, transistors (Hz) | 50.4, 295 | 50.2, 284 | 50.1, 294 |
| gain at 120 Hz and 3 dB edges, model (Hz) | 668.9; 50.4, 295 | 670.1; 50.2, 284 | 664.9; 50.1, 294 |
| code-0 standard-triangle threshold, model and transistors (uV) | 211.2, 213.8 | 155.2, 157.2 | 211.4, 214.1 |

The OTA figures are printed by the ota_loop bench, the transistor gain and edges by the noise bench and the
thresholds by the agreement bench, in the same run; the model's gain and edges come from `make records` on commit
a3e6c57.

## Results

<!-- results table: written by scripts/results_table.py -->

Every row at every corner that binds it, from the CI command (.ci/run on a clean clone) on commit cde8d25 (2026-12-24, 03:41 to 04:04 UTC), which ended SIGNOFF PASS for swellsense, ota, comparator, dac and clamp. A blank cell is a corner that the row does not bind; two figures are the least and greatest of that corner's cases or the mean less and plus three sigma of its mismatch samples.

| row | figure | unit | tt | ss_cold | ff_hot | limit | source |
|---|---|---|---|---|---|---|---|
| active_current | battery-rail current when active, including the DAC refresh, extracted OTAs, reference and logic rail excluded | nA | 300.8 |  |  | at most 400 | every block extracted, kit logic cells from the kit's netlists |
| powerdown_current | battery-rail current in power-down, transistors | nA |  |  | 0.157 | at most 10 | every block extracted, kit logic cells from the kit's netlists |
| wake_time | release of power-down to ready, with each OTA output within 5 mV of rest, transistors | ms | 9.242 | 9.242 | 9.242 | at most 10 | every block extracted, kit logic cells from the kit's netlists |
| quiet_until_ready | output edges (detect, or ready falling) before ready rises |  | 0 | 0 | 0 | at most 0 | every block extracted, kit logic cells from the kit's netlists |
| triangle_detect | of three 1.0 mV standard triangles (2 ms rise, 13 ms fall) at code 0, those detected; whole circuit, extracted OTAs |  | 3 | 3 | 3 | at least 3 | every block extracted, kit logic cells from the kit's netlists |
| comparator_offset | comparator input offset, untrimmed, mean and three sigma of fixed-seed mismatch, at threshold levels across the input range, 3sigma of 30 samples | mV | -13.62 to 6.858 | -12.87 to 10.95 | -13.88 to 6.082 | -15 to 15 | every block extracted, kit logic cells from the kit's netlists |
| ota_phase_margin | OTA phase margin at a closed-loop gain of 20 into 50 pF, extracted | deg | 60.75 | 62.62 | 58.67 | at least 50 | every block extracted |
| stage1_phase_margin | first-stage loop phase margin at its gain of 33 with its real load | deg | 87.57 | 86.83 | 88.1 | at least 50 | every block extracted |
| model_threshold | model, untrimmed: worst code's \|threshold - (c+1)*VDD/(32*660)\| over 15% of that plus 40 uV, 3sigma of 20 samples |  | -0.008819 to 0.2836 | -0.03513 to 0.2778 | -0.0429 to 0.2789 | at most 1 | model, from block decks (every block extracted) |
| model_agreement | model against transistors on the code-0 standard-triangle threshold | % | 1.25 | 1.25 | 1.25 | at most 10 | model and whole circuit (every block extracted) |
| function_typical | whole circuit on transistors at code 15: 1.0 mV triangles ignored, 6.4 mV triangles detected |  | 0 |  |  | at most 0 | every block extracted, kit logic cells from the kit's netlists |
| logic_bench | self-checking sequencer bench against its reference model, Icarus |  | 0 |  |  | at most 0 | RTL in Icarus |
| logic_reset | sequencer outputs that are unknown after reset, Icarus |  | 0 |  |  | at most 0 | RTL in Icarus |
| flow_slack_slow | worst setup or hold slack of the routed sequencer at the slow corner, 5% derate | ns | 0.6072 |  |  | at least 0 | routed sequencer (OpenROAD) |
| flow_slack_fast | worst setup or hold slack of the routed sequencer at the fast corner, 5% derate | ns | 0.1504 |  |  | at least 0 | routed sequencer (OpenROAD) |
| flow_violations | routing and DRC violations of the routed sequencer |  | 0 |  |  | at most 0 | routed sequencer (OpenROAD) |
| noise | electrode-referred noise from 70 to 200 Hz, estimated from .noise | uVrms | 8.653 | 8.279 | 9.798 | at most 12 (stretch) | every block extracted |
| comparator_delay | comparator delay for a 100 mV step with 15 mV overdrive | us | 30.26 | 40.03 | 28.44 | at most 40 (stretch) | every block extracted, kit logic cells from the kit's netlists |
| refresh_quiet | detects raised across refreshes while active at code 0: two seconds of silent electrode, a refresh forced under interference, a refresh after detect falls |  | 0 | 0 | 0 | at most 0 | every block extracted, kit logic cells from the kit's netlists |
| refresh_rest | out2 distance from vrest2 at the end of the blind window of each refresh while active | mV | 1.203 | 1.37 | 1.471 | at most 5 | every block extracted, kit logic cells from the kit's netlists |
| refresh_cases | refresh bench cases that did not happen as planned: the forced refresh at 2 s with detect high, and the refresh after detect falls |  | 0 | 0 | 0 | at most 0 | every block extracted, kit logic cells from the kit's netlists |
| rest_step | largest step of either rest plate while the amplifier is live, through a 1 ms high-pass, silent electrode, from 20 ms after each refresh | uV | 0.02149 | 0.01404 | 0.06249 | at most 80 | every block extracted, kit logic cells from the kit's netlists |
| sine_brackets | codes 0, 7, 12 and 15 whose 120 Hz sine burst at 0.9 of the model's threshold raised detect or whose burst at 1.1 did not, whole circuit on transistors |  | 0 | 0 | 0 | at most 0 | model and whole circuit (every block extracted) |
| wake_mismatch | largest distance of either OTA output from its rest plate from ready to 20 ms after the wake-up, mean and three sigma of fixed-seed mismatch, 3sigma of 8 samples | mV | -0.5015 to 3.225 |  |  | at most 5 | every block extracted, kit logic cells from the kit's netlists |
| wake_battery_step | release of power-down to ready, outputs within 5 mV of rest, after the battery rose by 10 mV since the last refresh | ms | 9.233 | 9.233 | 9.233 | at most 10 | every block extracted, kit logic cells from the kit's netlists |
| wake_out2_high | release of power-down to ready, outputs within 5 mV of rest, after a power-down that began with out2 at the high rail | ms | 9.233 | 9.233 | 9.233 | at most 10 | every block extracted, kit logic cells from the kit's netlists |
| wake_out1_low | release of power-down to ready, outputs within 5 mV of rest, after a power-down that began with out1 at the low rail | ms | 9.233 | 9.233 | 9.233 | at most 10 | every block extracted, kit logic cells from the kit's netlists |
| wake_out1_high | release of power-down to ready, outputs within 5 mV of rest, after a power-down that began with out1 at the high rail | ms | 9.233 | 9.233 | 9.233 | at most 10 | every block extracted, kit logic cells from the kit's netlists |
| follower_pm_boost | OTA 1 loop phase margin as a follower on island 1 with C1 through the recharge path, boosted bias (coarse recharge) | deg | 84.65 | 87.27 | 82.21 | at least 45 | every block extracted |
| follower_pm | OTA 1 loop phase margin as a follower on island 1 with C1 through the recharge path, normal bias (fine recharge) | deg | 62.36 | 65.81 | 59.32 | at least 45 | every block extracted |
| follower2_pm_boost | OTA 2 loop phase margin as a follower on island 2 with C3 through the recharge path, the 50 pF load and R3, R4, boosted bias (coarse recharge) | deg | 60.49 | 57.5 | 61.12 | at least 45 | every block extracted |
| follower2_pm | OTA 2 loop phase margin as a follower on island 2 with C3 through the recharge path, the 50 pF load and R3, R4, normal bias (fine recharge) | deg | 57.64 | 58.51 | 56.92 | at least 45 | every block extracted |
| bias_vbp_normal | current of a unit PMOS copy of vbp at normal bias, 20 nA reference | nA | 23.03 | 20.62 | 23.19 | 15 to 25 | every block extracted |
| bias_vbn_normal | current of a unit NMOS copy of vbn at normal bias, 20 nA reference | nA | 22.97 | 20.18 | 23.26 | 15 to 25 | every block extracted |
| bias_vbp_boost | current of a unit PMOS copy of vbp with boost high, 20 nA reference | nA | 218.6 | 200.2 | 220.1 | 150 to 250 | every block extracted |
| bias_vbn_boost | current of a unit NMOS copy of vbn with boost high, 20 nA reference | nA | 218.1 | 197 | 220.2 | 150 to 250 | every block extracted |
| bias_boost_end | fall of boost to vbp within 5% of its normal current; two clock cycles, so the lines are back before the tie opens | us | 14.03 | 16.1 | 12.51 | at most 61 | every block extracted |
| bias_powerdown | battery current of the bias block in power-down, 1% of the power-down budget | pA | 0.09583 | 0.1221 | 0.9569 | at most 100 | every block extracted |
| ls_up_delay | slowest of ls_up's four output edges into 0.1 pF, from a kit buffer on VDDL; the delay grows steeply as the pull-downs lose their margin over the latch loads | ns | 13.04 | 26.69 | 12.09 | at most 100 | every block extracted, kit logic cells from the kit's netlists |
| ls_up_swing | largest distance of ls_up's outputs from VBAT or VSS when settled, either state | mV | 3.393e-08 | 3.541e-08 | 3.616e-07 | at most 10 | every block extracted, kit logic cells from the kit's netlists |
| ls_up_leakage | static VBAT current of one ls_up, worse state; twelve shifters take at most 12% of the power-down budget | pA | 0.4743 | 0.03437 | 11.46 | at most 100 | every block extracted, kit logic cells from the kit's netlists |
| ls_down_delay | slower of ls_down's two edges from its VBAT-swing input, into a kit inverter | ns | 1.15 | 3.07 | 0.9 | at most 100 | every block extracted, kit logic cells from the kit's netlists |
| ls_down_swing | largest distance of ls_down's output from VDDL or VSS when settled, either state | mV | 2.058e-08 | 2.866e-08 | 5.018e-08 | at most 10 | every block extracted, kit logic cells from the kit's netlists |
| seq_settle | clock cycles from hold opening to ready, at the kit buffers' outputs under d_cosim; at least 99 (3.02 ms) | cycles | 99 | 99 | 99 | at least 98.5 | every block extracted, kit logic cells from the kit's netlists |
| seq_boost_before_tie | clock cycles from the end of the boost to the tie opening, at the kit buffers' outputs; the boost must end first | cycles | 2 | 2 | 2 | at least 0.5 | every block extracted, kit logic cells from the kit's netlists |
| seq_recharge_before_hold | clock cycles from recharge opening to hold opening, at the kit buffers' outputs; recharge must open first | cycles | 1 | 1 | 1 | at least 0.5 | every block extracted, kit logic cells from the kit's netlists |
| seq_threshold_code | threshold code on t[4:0] after a wake-up at c = 5 (6 expected), a check of d_cosim's port and bit order |  | 6 | 6 | 6 | 5.5 to 6.5 | every block extracted, kit logic cells from the kit's netlists |
| seq_detect | clock cycles from the comparator's rise to detect, two synchroniser edges and the output delay | cycles | 3.639 | 3.639 | 3.639 | 2 to 4 | every block extracted, kit logic cells from the kit's netlists |
| rest1_level | vrest1 over VBAT after a wake-up refresh, level 8 within half a level, DAC with the gate loads of both OTAs and the comparator |  | 0.2503 | 0.2506 | 0.2533 | 0.234 to 0.266 | every block extracted |
| rest2_level | vrest2 over VBAT after a wake-up refresh, level 8 within half a level, DAC with the gate loads of both OTAs and the comparator |  | 0.2527 | 0.2516 | 0.2549 | 0.234 to 0.266 | every block extracted |
| rest1_droop | vrest1 change over one second of holding after a refresh, DAC with its real drivers | uV | 2.35 |  | 61.1 | -80 to 80 | every block extracted |
| rest_droop | vrest2 change over one second of holding after a refresh, DAC with its real drivers | uV | 1.021 |  | -4.425 | -80 to 80 | every block extracted |
| threshold_droop | VTH - vrest2 change over one second of holding after a refresh | uV | -0.06508 |  | 2.337 | -1000 to 1000 | every block extracted |
| model_threshold_nominal | model at the nominal draw: worst code's \|threshold - (c+1)*VDD/(32*660)\| over 15% of that plus 40 uV; model_threshold holds its mismatch spread |  | 0.1202 | 0.1099 | 0.1168 | at most 1 | model, from block decks (every block extracted) |
| clamp_leakage | current the clamp takes from in2 at rest, channel and junctions, in2 and out2 at VREST2 | pA | 0.004641 | 0.002009 | 0.443 | -20 to 20 | every block extracted |
| clamp_out2_low | lowest out2 under a 120 Hz sine whose linear swing is half of VBAT below rest, clamp conducting | V | 0.04406 | 0.06403 | 0.07678 | 0.03 to 0.15 | every block extracted |
| clamp_in2_departure | largest distance of in2 from VREST2 under the same sine, so OTA 2 stays in its loop | mV | 3.765 | 3.111 | 3.76 | at most 5 | every block extracted |
| clamp_bias | clamp battery current at rest | nA | 11.27 | 10.17 | 11.53 | 5 to 15 | every block extracted |
| stage2_pm_rest | stage-2 loop phase margin at rest with the clamp on in2 | deg | 60.91 | 61.84 | 58.78 | at least 50 | every block extracted |
| stage2_pm_clamped | stage-2 loop phase margin with the sine's peak input current held on in2 and the clamp conducting; the clamp's own conductance raises the feedback factor, so this margin sits below the OTA's | deg | 25.91 | 35.66 | 23.95 | at least 20 | every block extracted |
| clamp_peak | positive peak of out2 over its linear value under a 120 Hz sine whose linear swing is half of VBAT below rest, stage 2 with its clamp |  | 0.998 | 0.9974 | 0.9981 | at least 0.98 | every block extracted |
| ota: phase_margin | OTA phase margin at a closed-loop gain of 20 into 50 pF, extracted | deg | 60.75 | 62.62 | 58.67 | at least 50 | OTA and bias extracted |
| comparator: offset | comparator input offset, untrimmed, mean and three sigma of fixed-seed mismatch, at threshold levels across the input range, extracted, 3sigma of 30 samples | mV | -13.62 to 6.858 | -12.87 to 10.95 | -13.88 to 6.082 | -15 to 15 | comparator, OTA, bias and ls_down extracted |
| dac: levels | largest distance of vrest1, vrest2 and VTH from levels 8, 8 and 9+c, in steps of VBAT/32, after a refresh at code c, extracted, with the gate loads of both OTAs and the comparator | LSB | 0.08657 to 0.08723 | 0.05077 to 0.09626 | 0.1579 to 0.1586 | at most 0.5 | DAC, OTA, bias, comparator, reset and ls_up extracted |
| clamp: stage2_clamped_margin | stage-2 loop phase margin with a code-15 sine's peak input current held on in2 and the drawn clamp conducting, R3, R4 and 50 pF as in the channel | deg | 25.91 | 35.66 | 23.95 | at least 20 | clamp, OTA and bias extracted |

<!-- end of results table -->

## Sequencer

The sequencer (rtl/sequencer.sv) has 64 flip-flops. Through the stock OpenROAD flow on sky130hd (flow/run.sh) it is
routed with no violation in the router, KLayout or Magic, and timed at the slow (ss, 100 C, 1.60 V) and fast (ff,
-40 C, 1.95 V) Liberty corners with derates of 0.95 and 1.05. The flow's own LVS step is not run, because its KLayout
deck stops on a resistor without a value in the cells' CDL.

## Curves

![Channel gain](img/gain.png)

The gain from the electrode to out2 with both OTAs in the external network at tt, from .ac of the transistors (noise
bench) and from the model.

![Channel bench](img/channel.png)

The channel bench at tt: a 5 mV battery step and a 1.0 mV triangle at code 0, a power-down, then two 1.0 mV and two
6.4 mV triangles at code 15. The refresh under hold about 70 ms after the first 6.4 mV detect shows as a pulse of VTH
and VREST2.

Every curve is drawn by `make plots` (scripts/plots.py) on commit a3e6c57, from runs at tt (the model at every corner); the wake-up curve plots each OTA output against its own rest plate.

## Layout

Every analog block is drawn, each by a klayout.db script in layout/ over one small drawing helper
(layout/drawing.py), and each passes KLayout's and Magic's DRC and matches its schematic in netgen. Areas are the
bounding boxes that signoff's LVS reports; wiring is the capacitance of the extracted netlist (capacitance only), from
the CI command on commit cde8d25: each of the first five from its own configuration, and the reset switches and the
level shifters from the DAC's and the comparator's configurations, which check them.

| block | script | size (um) | area (um2) | extracted wiring (fF) |
|---|---|---|---|---|
| OTA, each | layout/ota.py | 91.0 by 71.5 | 6505 | 547 |
| bias | layout/bias.py | 12.6 by 65.5 | 824 | 80 |
| comparator | layout/comparator.py | 70.6 by 83.7 | 5905 | 483 |
| DAC | layout/dac.py | 378.7 by 263.1 | 99640 | 6028, of which about 4100 between the plates of the MIM units (see Limitations) |
| clamp | layout/clamp.py | 175.9 by 28.9 | 5080 | 57 |
| reset switches | layout/reset.py | 45.8 by 16.6 | 759 | 20 |
| ls_up, each of twelve | layout/ls_up.py | 30.0 by 14.6 | 439 | 39 |
| ls_down | layout/ls_down.py | 5.1 by 9.9 | 50 | 6 |

![OTA layout](img/ota_layout.png)

The OTA core: the input pair in ABBA with dummies in its own n-well on the tail (middle), Cc at its right, the
first-stage load stacks in common centroid (bottom left), the class AB mirrors (top and bottom right) and the zero
resistor along the bottom edge.

![Comparator layout](img/comparator_layout.png)

The comparator: the PMOS pair (top row, in its own n-well on its common source) and the NMOS pair (second row),
each 4 + 4 fingers of 5/5 um ordered ABBA | BAAB with a dummy at each end, both halves placed from one list and
mirrored about the row's centre, with the same source and drain lines over both. inp joins the pairs' gates on the
left and inm on the right, alike. The NMOS 2/8 units (left column) and the PMOS 4/16 units (right column) are
interleaved in the schematic's ratios and mirrored about each column's centre; the tails, clamps and inverters sit in
two small rings in the middle. The first stage's output o1 runs on met4 from both columns to the inverter, which
keeps its wiring to 14.4 fF. The extracted wiring of inp and inm is 35.10 fF each.

![DAC layout](img/dac_layout.png)

The DAC: 16 by 10 sites of 22.2 um MIM units at 23.74 by 23.95 um. From left: the rest array of OTA 1, the rest
array of OTA 2 and the threshold array, each 4 by 8 units, in a ring of dummy units on vss that neighbouring arrays
share. Each top plate is joined on met4 over its own array and leaves through its bottom dummy row to the switches;
the bottom plates run on met2 lanes under their columns to met3 buses and the driver row along the bottom edge. In
the threshold array the groups of 2, 4, 8 and 16 units have their centroid at the array's centre, and the always-on
unit and the unit of t0 lie half a pitch from it. The leakage balance of each plate is a p+ pad on the tie PMOS's own
drain or source region. The extracted load on VTH outside its own units is about 49 fF.

![Clamp layout](img/clamp_layout.png)

The clamp: the four 8/4 clamp fingers in one row with the four-device replica between them (middle), the current
source in its own n-well (top left), and the eight 170 um xhigh_po segments of the degeneration straight and side by
side along the bottom.

![Reset switches layout](img/reset_layout.png)

The reset switches: the two hold switches and the two recharge paths in one row, island 1 on the left and island 2
on the right, where the boost and recharge switches of island 2 share path3's diffusion. Each 0.69 um xhigh_po
resistor lies under the two lines that it joins, xp1 and xpb3 in the first row and the 30 um xp3 below them, so only
path3 turns on its way down. hold and recharge leave on met3 to the left, the island and recharge nodes and boost at
the top.

![ls_up layout](img/ls_up_layout.png)

The level shifter into VBAT: five columns, each an NMOS (bottom row, one p-tap ring) under its PMOS with the drains
on one line: the input inverter, whose PMOS sits in a well of its own on VDDL (top left), the two latch halves with
their 0.42/4 loads, and the two output inverters in the VBAT well (top right). in, in_b, q_b and q run on met3
between the rows; out and out_b leave at the top.

![ls_down layout](img/ls_down_layout.png)

The level shifter into VDDL: the 0.42/1 NMOS under the 1/0.5 PMOS in its VDDL well, in rising on one line through
both gates, out leaving to the right.

## Limitations

The top level is still a schematic: the nets between blocks carry estimated wire loads (spice/wires.sp), and no
block placement or top-level routing is drawn. The drawn blocks take, as LVS reports their bounding boxes, 6505 um2
for each OTA, 824 um2 for the bias block, 5905 um2 for the comparator, 99640 um2 for the DAC, 5080 um2 for the clamp,
759 um2 for the reset switches, 439 um2 for each of the twelve ls_up and 50 um2 for ls_down, about 0.13 mm2 in
all, against the 0.3 mm2 of core that the architecture (revision 3, Budgets) gives.

The kit's mismatch model for the 5 V devices (nfet_g5v0d10v5 and pfet_g5v0d10v5) varies voff, nfactor and toxe with
each device's area alone. It has no threshold-voltage term, and no gradient, well-proximity or stress term. The
comparator's offset on its extracted netlist therefore repeats the spread of its device areas and cannot show an
asymmetry of the drawing, which is why each pair is drawn in common centroid from one mirrored list (Layout). The
offset's 3 sigma from 300 samples at ss_cold and level 24 is in Threshold.

Magic's extraction with the kit's rules puts 42.6 fF between the top and bottom plate of every 1 pF MIM unit beside
the capacitor itself, although the capm plate screens met4 from met3 over the whole unit. Every unit of the DAC reads
about 4.3% larger in the extracted netlist, evenly, which moves the step gain by about 0.0003.

While the clamp conducts, its own conductance raises stage 2's feedback factor, and the stage-2 loop has 24 to 36
deg of phase margin with the drawn clamp (stage2_loop at the held peak of a code-15 sine), so the clipped half-wave
may ring; the positive half-wave, which the comparator sees, stays within 0.3% of its linear height (stage2_sine).
ngspice has no periodic noise analysis, so the noise is an estimate from .noise with the channel active and its
switches open.
