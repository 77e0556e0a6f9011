# Design notes

Each entry is a failure met while building the channel, with its cause and the fix taken. A figure names the run
that made it; `sim BENCH C` stands for `signoff sim signoff/swellsense.toml BENCH --corner C` on the schematic, and
`sim BENCH C case=N` for one case of the wake bench. The first cut is described first, then revision 2 (hold
islands, boosted recharge and refresh under hold), then the model and the sequencer's flow.

## First cut: channel

- **Rest level after a refresh is not VBAT/4.** The refresh ties the tops to VBAT and drops 24 of 32 bottom plates,
  so any capacitance on the top plates (OTA and comparator gates, switch junctions) leaves VREST above VBAT/4: 0.78 V
  in place of 0.70 V at tt with the first OTA pair (sim channel tt). The level is harmless in itself, but decks that
  start with C1, C5 and C3 charged to VBAT/4 saturate stage 1 after the first wake-up. Fix: from the first bias
  release to the first ready, bench-side trackers hold the inner nodes of C1, C5 and C3 at VREST (frontend.inc).
  Every later wake-up in a deck runs without them.
- **The rest level depended on the history of the OTA tails.** With the tails floating in power-down, the refresh
  swing of VREST (to VBAT and back) coupled through the input pair's gate into the tail and the inverting input, and
  a second wake-up landed 90 to 150 mV away from the first. Fix: in power-down the OTA tail and the pair drains are
  clamped to vss (new port pd on the OTA), and the comparator's NMOS-pair tail to vbat and PMOS-pair tail to vss.
- **First comparator clamp drew 1.06 uA in power-down** (full run at ff_hot). The NMOS-pair tail was clamped to
  vss, which turned the pair on with its gates at VREST. Fix: that tail goes to vbat; 0.14 nA since (sim supply
  ff_hot).
- **Large OTA input pair.** The first pair (1200 um2 a side) gave 0.66 mV offset sigma, but its gate charge on VREST
  is what made the refresh level move. It is now 400 um2 a side: OTA offset is blocked by C1 and C3, and what the
  hold leaves of it decays before ready.
- **A loop through VREST made the channel ring.** When stage 2 is driven to a rail, OTA2's mirror side turns off,
  vi rises to the tail and the tail to vbat; the pair's gate then lifts VREST by 22 mV, stage 1 amplifies that into
  stage 2, and out2 swung between the rails for 30 ms after each 6.4 mV triangle and after a wake-up, with up to
  three detects for one beat (channel bench at tt, drawn with scripts/plots.py). Fix: a PMOS with its gate on vbn
  catches vi near 1.5 V, so the tail stays near its working level. A first catch with its gate on vss passed tens
  of pA at rest, which moved the offset to 0.44 mV and the gain to 68 dB; on vbn it leaves -25 uV and 76.6 dB, as
  before (sim ota_loop tt).
- **The channel bench missed those detects.** Its windows opened 20 ms after the second ready and it took only the
  peak of detect, so neither a false detect after a wake-up nor a second detect for one beat was counted. Fix: the
  windows cover all the time after each ready, and the bench counts rising edges of detect in each.
- **Trackers on the OTA nodes did not settle.** Trackers that held C1 and C5 at in1 gave stage 1 no restoring
  force, and trackers on out1 and out2 left both stages 90 mV from rest; both were dropped. The trackers hold VREST,
  which leaves each stage off by its OTA's offset times its DC noise gain when they open (about 1 mV at out1 at tt).
- **Active threshold refresh lifted VTH above VBAT.** rst closed before the bottom plates rose, so VTH reached
  3.39 V, forward-biased the tie's PMOS drain and pushed 71 mV into VREST (run of the wake bench at tt). Fix: the
  bottoms rise first. This order was then replaced, see the next entry.
- **VTH refreshed from VBAT alone lands 95 mV below VREST.** The two arrays carry different gate loads, so the
  threshold at code 0 became -8 mV after the first one-second refresh and the comparator fired on a silent electrode
  (sim refresh tt). Fix: the refresh takes the threshold array to level 8 and closes the tie, as the plan first had
  it, so VTH takes VREST again. The step that this gives VREST (43 uV at tt, make test on 0e0dbf6) is the open case 2 of the
  second review.
- **OTA start-up swing reached C3.** With hold opening one cycle after the bias, the OTAs were still starting and
  out1 swung by 0.9 V into C3. Fix: the OTAs settle as followers on the hold node for a millisecond (hold opens at
  cycle 37), and the tie opens one cycle before that, while everything is quiet.
- **Wake-up error after a long power-down** (closed in revision 2). After one second of activity and 100 ms of power-down the rest
  level after the wake-up differs from the one before it. Opening the tie during the OTAs' start-up made that 4 mV;
  with the order above it is some tenths of a millivolt, which stage 1 amplifies by about 40. At ready out1 and out2
  are 7.0 and 2.3 mV from rest at tt, 13.9 and 11.2 mV at ss_cold, 56 and 33 mV at ff_hot (make test on 0e0dbf6),
  against 5 mV, and the wake bench read 1000 ms at every corner. Revision 2 recharges the islands instead.
- **Reset switches leaked.** Minimum NMOS switches (L = 0.5 um) leak 33 pA at ff and 70 C with their gate at 0 V;
  with L = 2 um it is about a femtoampere. Every switch on the held nodes and rst are 2 um long.
- **Droop at ff_hot** (closed in revision 2). VREST droops by 1.66 mV and VTH - VREST by 1.38 mV in one second at ff_hot (make test on 0e0dbf6);
  junction leakage of the minimum drains on the top plates is the cause. This was case 4 of the second review.

## First cut: simulation

- **Icarus time reversal.** d_cosim runs Icarus up to the end of each accepted step and cannot go back. A sequencer
  output that fell inside a step longer than the model's output delay forced a shorter retry that ended before the
  time that Icarus had reached ("time reversal in Icarus Shim VPI", which voids a run). Fix: d_cosim delay of 25 us
  and a 20 us maximum step in every deck, so outputs leave 25 us after their clock edge.
- **Trapezoidal integration stalled.** The supply deck had not passed 25 ms of a 70 ms run after 10 minutes with the
  default method; with gear it takes 11 s.
- **gmin hid the leakage.** At the default 1 pS every junction at 0.7 V leaks 0.7 pA, more than a minimum drain
  leaks at ff and 70 C (16 fA), so the droop deck showed 17 mV/s at tt. gmin is 1e-15 S for every run, with a
  1e15 Ohm shunt on every node so that operating points still converge.
- **pd high from t = 0 cleared nothing.** ivlng hands Icarus its inputs before the always blocks wait; every deck
  raises pd in its first nanosecond.
- **join is a SystemVerilog keyword**, so the RTL port was join_rest. Revision 2 has no join.
- **d_cosim takes vectors MSB first**, which first reversed the threshold code.

## First cut: blocks

- **OTA idle current** was 104 nA with Is from six parallel units, from drain-voltage effects. Is now comes from two
  units in series; 85 nA per OTA (sim ota_loop tt).
- **OTA output cascodes for power-down** cost 2.5 deg of margin and leaked 14.6 pA at ff_hot. Replaced by switches
  in triode in the output stage's sources.
- **OTA noise** was 17.9 uV, 91% from the NMOS load. The load is now 80 um long in moderate inversion; 7.6 uV
  (sim noise tt). Its systematic offset then reached -340 uV until the class AB sense device was matched to the load.
- **Mirror gains** are k = 6, h = 2, m = 5 (from 7, 2, 3): the output transconductance grows with h*m*Is while k
  mostly sets the idle current, so this gives the margin into 50 pF within the current budget.
- **Comparator crossed mirrors** had their upper devices diode-connected by mistake (+30 mV systematic offset at
  level 24). Corrected.
- **Comparator offset sigma** was 7 mV with 16 um2 devices; pairs of 100 um2 and loads of 64 um2 give 2.3 to 3.3 mV.
- **Comparator delay** was 39 to 43 us; large NMOS output devices in triode loaded the output node. All NMOS mirrors
  are now built from the 2/8 unit with few units on that node; 22.7 to 27.5 us.
- **Comparator first inverter** drew about 1 uA while its input crossed; its pull-up now goes through a vbp unit.
- **ls_up leakage** was 225 pA at ff_hot with W = 2, L = 0.5 latch devices; with W = 1, L = 1 it is 23 to 29 pA.

## Revision 2: wake-up and refresh

- **The follower had 39 deg at normal bias.** With out1 held by C1 through the recharge switch, the Miller
  capacitor on vi acts as a capacitor to ground, so the first stage has a pole near 300 Hz, and the only zero, from
  the switch and R_el with C1, lay near 2.6 kHz, above the crossover (follower_loop at tt, ss_cold and ff_hot: 38.7,
  43.9 and 39.9 deg). A first fix moved Cc to the source of the top load device (current-buffer compensation), which
  gave 74 deg and more on that bench, but in the channel stage 1 then oscillated at 150 kHz with only wiring on out1
  once hold opened (a wake-up deck at tt, drawn from its raw file). That loop lies inside the OTA, where no
  loop-gain bench breaks it, so the OTA went back to its first-cut compensation. Fix: a 6.3 kOhm res_xhigh_po in
  each recharge path puts the zero below the crossover. The follower then has 60.4 to 66.0 deg at normal bias and
  75.1 to 82.1 deg boosted (sim follower_loop at the three corners).
- **The first wake-up of a deck did not reach rest.** The decks start with the islands at VBAT/4, 120 mV below the
  rest level that a refresh gives at tt, and a boosted follower moves C1 and C5 by only about 75 mV in its 2 ms, so
  stage 1 railed when hold opened. Fix: bench-side trackers hold the inner nodes of C1, C5 and C3 at VREST from the
  end of the first refresh until 2.1 ms after the release, past the end of its boost, and the channel's own fine recharge does the rest.
  Every judged wake-up runs without them.
- **out2 was 6.7 mV from rest at ready.** The end of the boost moved VREST by 3.5 mV through the OTA pairs' gate
  charge, after the tie had opened. The midpoint of C5, which the follower reaches only through R1a and R1b (0.8 ms),
  was still 36 uV behind when recharge opened, and R2/R1b (86) made that 3 mV at out1 once hold opened, which stage 2
  passed on to out2 (sim wake tt, every case: wake_time 10.0 to 10.2 ms). Fix: the boost now ends at edge 40, before
  the tie opens at 42 and the threshold steps at 43. VTH shares the step (1.8 mV), the fine phase lasts 4.85 ms, and
  out2 is 0.93 mV from rest at ready (sim wake tt). The same change removed a threshold error of 3.3 mV at code 0,
  since VTH - VREST no longer moves at the end of the boost.
- **Droop of VREST at ff_hot.** Without the join switch VREST drooped by 0.50 mV in a second at ff_hot, from the tie's
  NMOS drain, which leaks about 16 fA at 70 C, twenty times what the PMOS drain of the same size returns (single
  junctions simulated apart). Fix: each plate carries a PMOS with every terminal on the plate, whose p+ junction to
  the n-well returns what the plate loses: 27 uV/s for VREST and -84 uV/s for VTH - VREST at ff_hot, 3.3 and -0.6
  uV/s at tt (sim droop). The droop deck sets gmin to 1e-18 S, because at the project's 1e-15 S each junction on a
  plate carries 2 fA at 2.1 V, more than its real leakage at 27 C (the same deck read 177 uV/s at tt with it).
- **A VREST step was read at the start of every refresh.** The refresh bench read VREST through a high-pass while
  the last refresh was 20 ms past, but its own clock of that time is cleared by hold, which reaches the plates on the
  same edge that starts the next refresh, so it read 115 uV at tt. Fix: the window also ends when hold rises on the
  logic side. That step is made under hold and is the refresh itself.
- **The operating point of the whole-circuit decks fell back to a transient.** ngspice reported gmin and source
  stepping failed in most runs at ff_hot and in one mismatch sample at ss_cold, and that sample then held VREST 33 mV
  low during its second of activity and missed the 5 mV at ready (sim wake ss_cold, sample 8; a rerun of that
  deck with other nodes saved converged and stayed at rest). Fix: every whole-circuit deck now starts as a power-up with pd high, from 0 V on every
  node but those set by .ic (uic), so no operating point is solved and every latch is set by pd before the first
  release at 0.2 ms.
- **The OTA's configuration could not pass with the bias block undrawn.** signoff/ota.toml gave bias `layout = ""`,
  and its phase-margin row, met on the extracted OTA at every corner, still failed as "bias has no layout yet",
  because the ota_loop bench biases the OTA through that block. Fix: the bias block is drawn too (layout/bias.py),
  and both configurations simulate its extracted netlist.

## Revision 2: departures from the plan

- The boost ends at edge 40, before the tie opens (42) and the threshold steps (43); the plan has the tie at about 36,
  the threshold at about 37 and the end of the boost at about 70 (see the entry on out2 above). The coarse phase is
  1.1 ms, which still moves island 2 by 0.8 V and island 1 by 10 mV.
- The reset block has no hold_b and recharge_b pins. Its switches are NMOS only, since the follower side is the
  source whenever an island is above its level, and the charge they inject at opening is a few fC on nodes of 1 nF
  or more. Each recharge path has a 6.3 kOhm resistor in series with its switch.
- The bias block takes 44 nA from the battery, not 20 nA, because vbn has its own branch copied from vbp so that it
  follows the boost. boost_b is a pin with no device on it.
- The OTA mirror gains are k, h, m = 6, 2, 5, as in the first cut.

## Revision 2: project rows

- refresh_rest_shift held the VREST step that closing the tie made while the amplifier was live to 80 uV. Revision 2
  never switches VREST while live, so that step no longer exists. rest_step replaces the row. It holds any VREST step
  while the amplifier is live, whatever its cause, to the same 80 uV, read through a 1 ms high-pass over the whole
  live time of the refresh bench with a silent electrode, at every corner instead of tt alone. A slow droop reads
  under 0.1 uV there, so the droop rows keep that part.
- refresh_quiet now covers two seconds of silent electrode, a refresh forced under interference and a refresh after
  detect falls, at every corner. refresh_rest and refresh_cases are new with it.
- follower_pm and follower_pm_boost hold the follower loop of OTA 1 on island 1; wake_mismatch, wake_battery_step,
  wake_out2_high, wake_out1_low and wake_out1_high hold the wake-up cases of the plan.

## Revision 3: rest plates, clamp and large signals

- **The rest plates sat at 0.29 VBAT.** With a plate for each stage and the revision 2 pattern (8 units held, 24
  switched) the rest_level bench put vrest1 at 0.287 to 0.293 VBAT and vrest2 at 0.273 to 0.278 VBAT (sim rest_level
  at the three corners). Each OTA's input pair is in accumulation while the refresh holds its gate at VBAT and its
  tail at VSS, so it stores charge that the plate keeps when the bottom plates fall. The lift is close to a fixed
  fraction of VBAT (1.8 pF of equivalent load on vrest1, 2.3 pF on vrest2 and VTH together). A 6.5 and 25.5 pattern
  on both plates gave 0.240 to 0.246 and 0.251 to 0.255. Fix: vrest1 holds 6.75 units and switches 25.25, vrest2
  holds 6.5 and switches 25.5, each with one unit split into two MIM pieces. Both plates now land between 0.2508 and
  0.2546 VBAT (sim rest_level, three corners), and the rows rest1_level and rest2_level hold them to 0.234 to 0.266.
- **vrest1 drooped by 146 uV in a second at ff_hot.** vrest1 has no tie, so nothing takes back the off current of
  its reset PMOS. One L=2 device gave 146 uV/s, one L=8 73, a stack of two L=2 98, a stack of two L=8 61, and a stack
  of two L=4 54 uV/s (sim droop ff_hot each). Fix: a stack of two L=4 PMOS. vrest2 keeps the tie and the balance
  junction and droops 27.5 uV/s. The row rest1_droop holds vrest1 to the 80 uV of rest_droop.
- **OTA 2 as a follower on island 2 had 18 to 24 deg at normal bias.** The recharge path sized for C1 (6.3 kOhm)
  leaves OTA 2 nearly alone on the 50 pF load, on which it is unstable as a follower, and boost moves the crossover
  from about 6 kHz to 55 kHz. A sweep of one path resistor from 6 to 190 kOhm found none that served both phases
  (follower_loop with the resistor swept: 42 to 45 deg boosted and 33 to 42 deg normal at 25 kOhm, 20 deg boosted
  and 52 to 58 deg normal at 60 kOhm). Fix: island 2's path is 95 kOhm, which puts the zero with C3 near 1.5 kHz,
  bypassed by 12.6 kOhm and an NMOS switch while boost is high. The reset block gains a boost pin. The follower on
  island 2 then has 57.5 to 61.1 deg boosted and 56.9 to 58.5 deg at normal bias, and island 1 keeps 82.2 to 87.3 and
  59.3 to 65.8 deg (sim follower_loop, three corners).
- **The model's clipped stage 2 without a clamp differs from the plan's estimate.** The model's time-domain stage 2
  gives code 15 at 1.24 of its linear threshold with the clamp current set to zero, at every corner, where the plan
  worked 1.38. The plan held out2's mean at rest while it clipped; in the circuit equations the charge that C3 takes
  during the clip decays with R3 C3 (2.3 ms) before the positive peak. Both agree that code 15 fails without a
  clamp (error ratio 1.27 to 1.35 in the model). With the clamp, code 15 sits 0.002% from its linear threshold.
- **cmp_delay's input now slews.** The comparator benches drive their input through OTA 2 in its stage-2 loop
  with the 50 pF load (C3 left out, so that a DC level parks out2 at any threshold level). OTA 2 slews out2 at under
  1 mV/us and needs 135 to 151 us from the input step to reach VTH, so the comparator's delay is timed from out2
  crossing VTH. Timed from the middle of out2's step it would be 69 to 85 us.

## Model

The model (model/channel.py) takes every parameter from four block decks in model/decks, which model/bench.py runs
through $SIGNOFF_HEADER and $SIGNOFF_NETLIST at each corner and mismatch sample. Each deck of a sample draws from a
seed of its own, derived from the sample's seed, so that blocks in different decks do not repeat one another's
mismatch draws.

| deck | parameters |
|---|---|
| stages | each OTA's open-loop gain in the channel with its real load, 0.1 Hz to 100 kHz; the rest of out2 against VREST |
| ota_noise | the OTA's input-referred noise density, from .noise with the OTA as a follower |
| dac | VTH - VREST of every code after the sequencer's refresh, and again 2 s later |
| comparator | the offset at the threshold level of every code |

- **A one-pole OTA put the band-centre gain 7% high.** The first model took A0 at 0.01 Hz and the gain-bandwidth at
  300 Hz, and gave 713 at 120 Hz at tt against 669 from .ac of the transistors (noise bench). In the channel OTA 1
  drives R2 and C3 in series with R3, and its gain at 120 Hz is 273 at -73 deg, not 315 at -90 deg (stages deck,
  tt). Stage 1's input impedance is capacitive there, so its loop gain is close to the real axis and the gain error
  is set by that phase. Fix: the model interpolates each OTA's gain from the deck's .ac table (log magnitude and
  unwrapped phase, linear in log frequency) and refuses a frequency outside it. It then gave 668.9 at 120 Hz and
  edges of 50.36 and 295.3 Hz at tt, against 669, 50.4 and 295 Hz from the noise bench.
- **d_cosim does not fail on a missing program.** The first agreement run, with build/rtl not made, printed only a
  warning that the co-simulator's input and output counts did not match, and ran on with a silent sequencer. The
  bench now stops when the sequencer is not built and treats that warning in any log as a failure.
- **The staircase's figure is quantised.** The staircase rises in steps of 2.5% of the model's threshold, and the
  transistors' threshold is taken midway between the last step missed and the first detected, so the figure is
  known to 1.25%. At code 0 every corner detected from the step at 1.025 on (agreement bench), and at tt code 7
  did so from 1.025 and code 15 from 1.0 (`make plots`); each reads as an error of 1.25%.

At tt the model's own decks give an electrode-referred noise of
8.77 uVrms (noise bench 8.65), and the threshold error is worst at code 12 (ratio 0.107), where the gain of 669
and the DAC's gain of 0.997 both lower the threshold. Under mismatch (20 samples) the ratio's mean plus three sigma
was 0.317 at tt, 0.314 at ss_cold and 0.322 at ff_hot (`signoff sim signoff/swellsense.toml model --corner C
--samples 20`, commit 15d159f), mostly from the comparator's offset.

## Sequencer flow

flow/run.sh runs the stock OpenROAD flow on sky130hd with both Liberty corners (ss 100 C 1.60 V, ff -40 C 1.95 V)
and then times the routed sequencer at each corner alone, with the flow's parasitics and derates of 0.95 and 1.05.
The flow's own `make lvs` is left out, because its KLayout deck stops on a resistor without a value in the cells'
CDL.

- **Magic's full DRC flagged 40 licon.8a in the first routed sequencer,** all inside instances of the kit's
  sky130_fd_sc_hd__clkdlybuf4s15_1 that hold repair had placed; the flow's KLayout deck reported none. Fix: that
  cell is on the flow's do-not-use list, and the script now counts Magic's DRC errors too. Magic then reported none,
  and the slack was 0.607 ns (slow) and 0.150 ns (fast), both hold on synchroniser paths (`make flow`, commit
  40ceb53).
- The asynchronous inputs (pd, c and cmp) have no hold or removal check, since each reaches only a synchroniser's
  first stage, and every other register holds its reset value until release_sync has settled.

## Planted faults

| fault | slip | caught by |
|---|---|---|
| fault_circuit | the recharge resistor of island 1 left out of the reset block, in its schematic and layout alike | follower_pm |
| fault_circuit_model | two units of the threshold array's group of 8 given to the group of 16, in the DAC's schematic and layout alike | model_threshold_nominal |
| fault_logic | hold opened one cycle before recharge at the end of the wake-up table | logic_bench |
| fault_layout | the layout script's via loop stops one pull-up unit short, leaving it unconnected | lvs (ota.toml) |
| fault_layout | the via loop over each pair strip's regions stops one short, leaving an outer drain off its line | lvs (comparator.toml) |
| fault_layout | one unit of the threshold array's group of 16 drawn in the group of 8, the schematic unchanged | lvs (dac.toml) |
| fault_layout | the links of the degeneration chain stop one short, leaving the last segment off | lvs (clamp.toml) |
| fault_layout_ls_down | the via from ls_down's input line to the PMOS gate left out | lvs (comparator.toml) |
| fault_layout_ls_up | the second latch PMOS given q in the column table, so its gate lands on its own drain's track | lvs (dac.toml) |
| fault_layout_reset | the out2 line stops at the bypass resistor, leaving the long resistor open at out2 | lvs (dac.toml) |

- **The logic fault was first not caught.** The testbench ended with $fatal on any failure, so under the fault the
  rtl bench's command exited with an error and printed no figure, which sign-off counts as a crash, not a catch (CI
  on commit 6a9cee5). Fix: the testbench ends normally after printing its counts, the bench runs `make rtl-bench`,
  and `make rtl-test` fails on a nonzero count for use by hand. Under the fault the bench prints failures = 100.
- With the unit on the rest plate the model's ratio was 1.25 at tt without mismatch, worst at code 7 (`sim model tt`
  on a patched copy).
- **The model's slip stopped biting once the DAC was drawn.** The slip was a patch of spice/dac.sp alone, and every
  bench now simulates the DAC from its layout, so the rerun of model_threshold_nominal did not change (signoff run of
  signoff/swellsense.toml with the three blocks drawn, before commit bac88e7). Fix: the slip is now a design error in the
  schematic and the layout's unit map alike, which LVS still matches: two units of t3's group go to t4's.

## Crossings

`make crossings` ran each block's shortest bench once at the crossings of the specification's ranges: ff at 2.0 V
and 70 C with low passives (ff_low_hot), ss at 2.0 V and 0 C with low passives (ss_low_passives), and ff at 2.8 V and
70 C with high passives (ff_high_passives), with the circuit files that commit 3292fe2 holds (run in an earlier checkout, before those files were
committed) and the OTA and bias block extracted. The triangle decks of this run still solved an operating point, which converged at each crossing; the decks
start from a power-up since. No block stopped working and no row was missed, so no case was added as a row.

| bench | figure | ff_low_hot | ss_low_passives | ff_high_passives |
|---|---|---|---|---|
| bias_check | vbp line, normal and boosted (nA) | 21.2, 205.5 | 20.6, 200.2 | 23.2, 220.1 |
| bias_check | battery current of the block in power-down (pA) | 0.95 | 0.12 | 0.96 |
| ls_check | both shifters switch, delay under 20 ns | yes | yes | yes |
| seq_check | hold opens to ready (cycles) | 99 | 99 | 99 |
| ota_loop | phase margin (deg) | 58.6 | 56.8 | 64.4 |
| stage1_loop | phase margin (deg) | 88.1 | 89.0 | 85.9 |
| follower_loop | phase margin, normal and boosted (deg) | 59.7, 75.0 | 63.0, 77.7 | 59.9, 76.4 |
| cmp_offset | offset at level 16, no mismatch (mV) | -0.94 | -0.13 | -2.72 |
| cmp_delay | delay (us) | 24.3 | 27.4 | 22.1 |
| droop | VREST and VTH - VREST over 1 s (uV) | 38.8, -114.1 | 2.3, 0.1 | 20.8, -66.2 |
| triangle | 1.0 mV triangles detected of 3 | 3 | 3 | 3 |

- **With the threshold path drawn.** `make crossings` on commit 37d1a31 (the comparator, the DAC and the clamp
  extracted as well, and the circuits of revision 3) took 1 min 42 s, and every row that its benches print was met at
  every crossing. At ff_low_hot, ss_low_passives and ff_high_passives: the comparator's nominal offset at level 16
  read -1.52, -0.39 and -3.53 mV and its delay 33.3, 36.1 and 30.5 us; VREST2 and VTH - VREST2 drooped 25.9 and
  -62.9, -0.04 and 0.005, and -3.4 and 1.8 uV in one second; three triangles were detected at each crossing; the
  rest plates lay between 0.245 and 0.258 VBAT; OTA 1's follower had 60.8, 64.4 and 61.5 deg at normal bias and
  83.5, 85.5 and 84.7 deg boosted. The bias, shifter, sequencer, OTA and stage-1 figures are those of the table above
  to its last digit. The thinnest figure is the clamped stage-2 margin, 21.8 deg at ss_low_passives against the
  row's 20.

## First power-up

`make first-power-up` runs the whole circuit from 0 V on every node, with pd tied to VDDL while it rises over 100 us
and released at 1 ms, a silent electrode, for 2.6 s at each corner (the circuit files of commit 3292fe2, run before they
were committed, OTA and bias block extracted). C1 starts empty, so stage 1 rails when hold first opens and charges C1 through R2. Detect rose once, as
a false detect, and its last edge fell 295 ms after the release of pd at tt, 252 ms at ss_cold and 291 ms at ff_hot;
no detect rose in the 2.3 s after that, which held the refresh that followed the detect and the forced refresh 2 s
later. ready rose 9.2 ms after the release at every corner. The first run at ff_hot did not finish within signoff's
40 minutes while the CI run and the two other corners shared the machine; the figure above is from a second run of
the same deck, started on its own.

- **Revision 3.** `make first-power-up` on commit 97ad2ce (the circuit files of revision 3) gave one false detect at
  each corner as before; its last edge fell 244.6 ms after the release of pd at tt, 206.2 ms at ss_cold and 240.3 ms
  at ff_hot, and no detect rose in the 2.35 s after it, which held the forced refresh. ready rose 9.2 ms after the
  release at every corner, and at the end vrest1 and vrest2 sat at 0.701 and 0.706 V at tt (a quarter of 2.8 V is
  0.700). The three corners ran side by side in 782 s.

## CI

The CI command (`make test`: the model's unit tests, `signoff run` of signoff/swellsense.toml and signoff/ota.toml,
then the open list) was run by .ci/run on a clean clone of commit 11ea164 with ../shared beside it. It took 27 min
24 s of wall time on 8 cores (2026-12-23, 07:41 to 08:08 UTC) and ended SIGNOFF PASS for both configurations, with
nothing on the open list. The spec check of swellsense took 1012 s and its four planted faults 618 s. The longest
deck was the refresh bench, 291 s of ngspice analysis at tt, and each agreement staircase took about 220 s. Its
table is the one in the README. The revision 2 files alone had given the same figures for every row they share, in
16 min 27 s on commit 0f57240 (06:29 to 06:45 UTC).

## Revision 3: CI time

- **The first full sign-off of revision 3 took 44 min 45 s.** `signoff run signoff/swellsense.toml` on the working
  tree (the clamp without its degeneration, before the changes below) spent 2607 s on the spec and 77 s on the three
  faults, with eight ngspice runs side by side. The refresh bench took 1082 to 1135 s at each corner, the agreement
  staircase 794 to 868 s, wake case 0 478 to 495 s, each short wake case 140 to 172 s and each sine burst deck about
  265 s. On its own, with nothing else running, the first 0.6 s of the refresh bench took 215 s (180 s for the
  revision 2 files, 193 s without the clamp), so most of the time is the cost of one 20 us step of a whole-circuit
  deck on this machine, and two runs in three of it come from sharing the cores.
- **What was cut.** The model fault now reruns model_threshold_nominal (three model runs) where it reran
  model_threshold (sixty). Wake cases 1 to 5 stay active for 40 ms and powered down for 30 ms (0.09 s of whole-circuit
  time each, from 0.19 s); case 0 keeps its second of activity and 100 ms of power-down at every corner. The mismatch
  samples of the wake-up run case 5, a silent electrode with the short timing. The agreement staircase spans 0.9 to
  1.1 of the model in nine steps (from 0.85 to 1.15 in thirteen), which decides the row's 10% alike. The sine bursts
  hold their amplitude for 28 ms after a 10 ms rise. No row lost a corner, a case or a sample.
- **What was left after the first attempt.** The refresh bench needs 2.15 s of whole-circuit time, since the
  sequencer forces its refresh 2 s after the last one, and no shorter deck shows that refresh. It ran longer than 13
  minutes in that sign-off, so CI missed its aim.
- **The CI run after the cuts took 47 min 35 s.** .ci/run on a clean clone of commit f01f0da (15:14 to 16:02 UTC)
  spent 2741 s on the spec of swellsense and 81 s on its faults; the refresh bench took 1122 to 1136 s at each
  corner. Its five wake-up rows of cases 1 to 5 gave no figure: their decks end at tend = 0.04 + 0.03 + 0.02 s, which
  rounds to a hair above the last point of the run, so the measure at tend found nothing. Fix: every wake deck runs
  0.1 ms past tend (commit 4832910), and `signoff sim` of the wake bench then met those rows at every corner.
- **Second attempt: the cores were oversubscribed, and the refresh bench started last.** Timed alone on commit
  8d6338a, the whole refresh deck took 400 s at tt (121839 accepted points, nearly all at the 20 us ceiling), against
  1122 to 1136 s in the CI run; eight copies of a 0.12 s cut of it side by side took 31 to 41 s each against 29 s
  alone, so eight runs on eight cores cost a quarter, not two thirds. Three things made up the rest:
  - sine_codes ran its four burst decks side by side inside the one core that signoff gives a command, so three
    corners put up to nine more ngspice runs on the machine. The bursts now run one after another.
  - signoff starts the runs in the order of the rows, the specification's first, and the refresh rows came late among
    the project rows. They, the sine bursts and the wake cases now come first.
  - With any XSPICE device in a deck, ngspice lowers its truncation-error factor trtol from 7 to 1 for the whole
    circuit ("Reducing trtol to 1 for xspice 'A' devices"); `set xtrtol=7` (the [spice] init of
    signoff/swellsense.toml) keeps 7. On a sine-burst deck at code 15 (tt) that took 21.9 s against 31.1 s with the
    same figures to four digits (swing_ratio 1.10907 both, out2 rest 706.29 against 706.34 mV), and on the refresh
    deck 363 s against 400 s, with every figure alike but out2_dev_mv (1.25 against 1.30 mV).
  A longer ceiling on the step was tried and dropped: with the sequencer's outputs 100 us after their clock edge and
  80 us steps, the burst deck moved out2's rest by 27 mV, and with 250 us it railed out2.
- **The CI run after the second attempt took 15 min 57 s.** .ci/run on a clean clone of commit 6b63062 (19:40 to
  19:56 UTC) ended SIGNOFF PASS for both configurations. In the sign-off of swellsense the refresh bench started 394 s
  in and took 416 to 431 s at each corner; the model's 63 runs took 1877 s of ngspice in all, the wake bench's 23
  runs 1208 s, the agreement staircases 729 s and the sine bursts 545 s. In the datasheet's results table, which
  it replaced, every figure is alike to four digits but those of four rows: refresh_rest 1.25 to 1.50 mV (from 1.30 to 1.53 on
  f01f0da), rest_step in its fourth digit, wake_mismatch 3.28 mV (from 3.31 in `signoff sim` on
  4832910) and active_current 300.8 nA (from 300.5). No sine bracket failed, and two of the twelve transistor
  thresholds moved by 0.1 uV.

## Revision 3: runs outside CI

- **The long staircases lacked the clamp.** `make plots` stopped at its staircases at codes 7 and 15: their bench
  entries in long/swellsense_long.toml listed the cells of revision 2, so the netlist had no clamp and the stages
  deck failed (unknown subckt xclamp). No CI row uses them, so CI had not seen it. Fix: the clamp is in both lists
  (commit a3e6c57), and the curves and model records are redrawn on that commit.

## Threshold path drawn

The comparator, the DAC and the clamp are drawn by layout/comparator.py, layout/dac.py and layout/clamp.py. Figures
below come from `signoff run` of each block's configuration or `signoff sim` of one bench on the drawn blocks,
during the work on commit 4cc23a3 and after it, unless another run is named.

- **The plan's DAC pitch breaks Magic's rules.** 22.2 um units at a 23 um pitch leave 0.8 um between capm shapes,
  where KLayout asks 0.84 um (capm.2a) and Magic 1.34 um from a capm to any met3 that is not its own bottom plate.
  Fix: 23.74 um across and 23.95 um down (the via2 tab under each unit sets the second). The DAC is 99640 um2, within
  the 0.15 mm2 budget.
- **The split trim units do not fit one site as squares.** xa6 and xa7 (19.2 and 11.1 um squares) and xb6 and xb7
  (15.7 um squares) need more than one 23.74 um site with the capm spacing. Fix: each pair is two rectangles 22.2 um
  wide stacked in one site (xa6 22.2 by 16.6, xa7 22.2 by 5.51, xb6 and xb7 22.2 by 11.09 um), each within 0.02% of
  its old capacitance at typical by the kit's cap_mim_m3_1 model.
- **Magic doubles the junction of a device with every terminal on one net.** With the leakage balance drawn as the
  schematic had it (a PMOS with gate, source and drain on the plate), Magic gave xbalr ad = 2.7 um2 and as = 5.589
  um2, the whole of vrest2's p+ diffusion once more, so the extracted plate carried 8.48 um2 of p+ where 5.59 are
  drawn. vrest2 then rose 500.6 uV in one second at ff_hot against the row's 80 (sim droop ff_hot on the first
  drawing). With that one device's area set back by hand in a copy of the netlist, the same bench gave 34.7 uV. A
  second drawing with the balance as bare p+ regions joined to the plate by metal only lost their area altogether:
  Magic gives a diffusion no area unless it belongs to a device's own source or drain. Fix: the balance is drawn as
  p+ pads that widen the tie PMOS's own drain (vrest2) and source (vth) regions, and xbalr and xbalt are gone from the
  schematic, which carries the pads in xtiep's ad and as. Three pad sizes, vrest2 then vth (width by height), at
  ff_hot:
  - 2.4 by 2.25 and 1.5 by 2.1 um: vrest2 -105.5 uV, VTH - vrest2 -92.7 uV in one second;
  - 2.4 by 3.1 and 1.5 by 4.5 um: +109.3 and +101.8 uV;
  - 2.4 by 2.65 and 1.5 by 3.25 um (kept): -4.4 and +2.3 uV, and 1.0 and -0.06 uV at tt.
  vrest1, which has no balance, rises 61.1 uV at ff_hot (54 on the schematic), since its drawn reset drain is
  0.189 um2, the helper's contacted region, against 0.12 in the old schematic.
- **Magic counts met4 over met3 inside every MIM unit.** The extracted DAC has 42.6 fF between the top and bottom plate
  of each 1 pF unit beside the cap_mim_m3_1 device itself (vth to t4 681.7 fF for 16 units), although the capm plate
  lies between the two metals over the whole unit. Every unit reads about 4.3% larger, evenly, so the steps keep
  their ratios and the step gain 32 Cu / (32 Cu + Cp) moves by about 0.0003. The load on vth itself, from its wiring,
  the dummy ring and the switches, is about 49 fF, well under the 0.5 pF that the budget gives the drawn top plate.
- **The comparator's symmetry, as drawn.** Each input pair is 4 + 4 fingers of 5/5 um in two strips ordered ABBA |
  BAAB with a dummy at each end, the right strip the left's image through the row's centre. The extracted wiring is
  35.10 fF on inp and 35.10 fF on inm. What is not exactly alike: the inp trunk is 90 nm longer than inm's, since the
  drawing helper's gate contacts sit 275 nm from an nfet and 320 nm from a pfet, and inm's exit crosses three met3
  lanes (tp, dn2, dn1) at right angles where inp's crosses none.
- **The drawn comparator's offset.** On the first drawing, driven by the extracted OTA 2, 3 sigma of 30 samples read
  -9.88 to 6.28 mV at tt, -9.23 to 8.92 mV at ss_cold and -9.24 to 2.87 mV at ff_hot at level 24, and at most 9.79
  mV at any level (sim cmp_offset of signoff/comparator.toml). Magic renumbers the devices, so these are new draws
  and not the schematic's samples. The figures of the final drawing are in the datasheet's results.
- **The drawn comparator is slower, and comparator_delay misses its stretch limit at ss_cold.** On the first drawing
  the row read 31.8, 42.0 and 29.9 us at tt, ss_cold and ff_hot, against 21.7, 29.0 and 20.5 us on the schematic
  (signoff run of signoff/swellsense.toml with the three blocks drawn, before commit bac88e7). With the extracted
  capacitors of one group of nets removed by hand from a copy of the netlist, ss_cold read 30.9 us without those on
  o1, o2, ou and out, 40.5 us without dn1, dn2, dp1 and dp2, 41.7 us without tp and tn, and 39.5 us without cn, cx
  and cp: o1, the first stage's high-impedance output, is the node that sets it. Three attempts at o1's route, each
  with DRC and LVS clean (o1's extracted wiring; cmp_delay at ss_cold, then tt and ff_hot):
  - the small devices moved up into the middle and the o1 link across the block on met4: 17.73 to 14.98 fF, 40.72 us;
  - the o1 strap lines in both unit columns on met4 as well: 14.40 fF, 40.06, 30.29 and 28.47 us;
  - the clamp drain stacked straight up to the link (kept): 14.36 fF, 40.025, 30.26 and 28.44 us.
  A fourth attempt took the device side: the first inverter's gates (xi1p, xi1n) at L = 0.5 in place of 2 um, which
  takes about 3.6 fF of gate off o1. It gave 34.85, 23.89 and 20.09 us at ss_cold, tt and ff_hot, but the offset row
  at ff_hot and level 9 read -15.55 mV (3 sigma of 30 samples) against its 15. At the nominal draw the rising trip
  point moved by 2.6 mV and the falling one by 0.5 mV, so their mean, which cmp_offset takes as the offset, moved
  from -3.62 to -5.20 mV (sim cmp_offset ff_hot level=9 --samples 0, both drawings). It was not kept.
  What is left is about 6.5 fF of met4 line (85 um, set by where the unit columns sit), 1 fF of via stacks and 6.7
  fF at the devices' own straps and gate heads, each fF costing 0.5 to 1.1 us at ss_cold by the same hand-edited
  runs. The route is at its floor, and the one device change tried costs the offset row its limit, so the row stays
  open with its best figure, 40.03 us at ss_cold. The offset at level 24 on the kept drawing reads -10.27 to
  8.79 mV at ss_cold and -11.25 to 6.86 mV at tt (3 sigma of 30 samples), wider than the first drawing's -9.23 to
  8.92 and -9.88 to 6.28 mV. Magic numbered the devices anew, so each sample draws other values: with the new
  netlist's devices put back in the old order by hand, the same 30 samples gave -8.15 to 7.23 mV at ss_cold.
- **Clamp: four attempts at a higher clamped margin, none kept.** The drawn clamp gives 25.9, 35.7 and 23.95 deg at
  tt, ss_cold and ff_hot (stage2_loop). Each attempt was simulated on the clamp's schematic with the OTA and bias
  extracted; the figures are stage2_loop's margin, out2 and clamp current at tt, ss_cold and ff_hot.
  - A1, replica of 16 units of 0.5/4, fingers 16/4, eleven 1.25 MOhm segments: 32.9, 37.0, 26.2 deg; out2 0.089,
    0.106, 0.136 V. clamp_check at ss_cold was voided by ngspice errors, and at ss_cold the channel conductance at
    rest took 3.3% off stage 2's small-signal gain.
  - A2, replica of 8 units, fingers 16/4, eight segments of l = 234 um (13.8 MOhm): 33.7, 39.5, 28.0 deg; out2
    0.052, 0.074, 0.095 V. clamp_check's held operating point at tt converged to a false point (out2 at 3.88 V), and
    its I-V sweep at ss_cold ended in errors; 0.52% of gain lost at rest at ss_cold.
  - A3, the replica as built, eight fingers of 16/4, eight segments of l = 219 um (12.9 MOhm): 30.7, 36.6, 25.2 deg,
    with errors in clamp_check's held point and sweep at ss_cold.
  - A4, A2 with eleven 170 um segments: 33.7, 39.4, 28.0 deg, every clamp row met where it was measured, but the I-V
    sweep at ss_cold ended in errors, which voids every clamp row at that corner.
  The resistor model overflows ("out of range for ^") on the chain's inner nodes once its current changes, and the
  baseline already shows singular-matrix warnings there at ss_cold. A clamp whose rows cannot all be measured is not
  kept, so the built clamp stays, with 24.0 deg against the row's 20. clamp_leakage sees only junction leakage, since
  in2 and out2 meet at rest, so the gain that a higher gate bias costs is found only from stage2_sine at a small
  drive against the clamp removed (-0.05% as built).
- **A block configuration fails its row while a bench needs an undrawn block.** In signoff/comparator.toml and
  signoff/dac.toml, the spec item reads "ls_down has no layout yet; met on the schematic" (and "ls_up, reset") and
  fails, though lvs, drc and pex only note the undrawn cells. cmp_offset loads the comparator's output with ls_down,
  and dac_levels drives the DAC through ls_up with the OTAs' gate loads biased through the reset switches. Both rows
  stay in signoff/pending until those blocks are drawn; signoff/clamp.toml, whose bench needs only drawn blocks,
  ends SIGNOFF PASS.
- **CI with the threshold path drawn.** .ci/run on a clean clone of commit f1d0a27 (00:56 to 01:14 UTC) took 17 min
  46 s. The channel's sign-off spent 823 s on its rows and 67 s on its faults, and its longest deck was the refresh
  bench, 350 to 367 s of ngspice at each corner. Every row of the channel held at every corner. The comparator's
  offset row, on the drawn comparator, is met with less room than on the schematic: its worst is -13.88 mV at ff_hot
  and level 9, where the mean of the 30 samples is -3.9 mV, against -10.85 mV at worst on the schematic (CI on commit
  6b63062). The comparator's and the DAC's own sign-offs end SIGNOFF OPEN, each on its one row, for the reason in the
  entry above.

## Reset switches and level shifters drawn

The reset switches, ls_up and ls_down are drawn by layout/reset.py, layout/ls_up.py and layout/ls_down.py, which
makes every analog block drawn. Each is DRC clean in KLayout and Magic and matches its schematic (`signoff run
--only drawn` of a scratch configuration with the one cell, then the DAC's and the comparator's configurations,
during the work on commit 851fe17). The drawing helper's xhigh_resistor takes a width, for the reset block's 0.69 um
resistors; the clamp and the OTA, drawn at 0.35 um, gave the same GDS (XOR of every layer empty).

- **Two via2 pads 250 nm apart in ls_up.** The input inverter's NMOS (L = 1 um) and PMOS (L = 0.5 um) have their
  drains on one line, so their gate lines stand 250 nm apart, and each dropped its own via2 onto the in track:
  KLayout's via2.2 and m2.2 and Magic's met2.2 failed. Fix: where both gates of a column share a net, one met2 line
  joins head to head and a single via2 takes it to the track.
- **A via2 pad beside a rising line in the reset block.** The hold and recharge gate lines rise 475 nm from the
  island and rc3 lines beside them, enough for two 320 nm lines but not for a via2's 370 nm met2 pad (130 nm against
  met2.2's 140). Fix: each gate line steps 200 nm away from its neighbour at its track before the via2.
- **Junctions as drawn.** The helper's contacted region gives a minimum device 0.189 um2 of drain where the schematics
  carry 0.12 or 0.1218, and a 1 um device 0.45 against 0.29. The extracted netlists carry the drawn areas. At tt the
  channel's rows moved little with the three blocks extracted: follower_pm 62.36 deg, wake_mismatch 3.22 mV against
  3.28, powerdown_current 0.009 nA, rest1_droop 2.35 uV (sim follower_loop, wake, supply and droop at tt). ls_up's
  delay rose from 8.11 to 13.04 ns at tt (sim ls_check tt), from its extracted wiring, 1.6 fF of it between in and in_b.
- **The circuit fault stopped biting once the reset switches were drawn.** fault_circuit was a patch of spice/reset.sp
  alone, and every bench now simulates the reset block from its layout, so follower_pm did not move under it (CI on
  commit 431dff8). Fix: the patch leaves xp1 out of the schematic and the layout alike, joining the out1 and path1
  lines where the resistor stood, so LVS still matches. follower_pm then reads 38.4 deg at tt against its 45 (sim
  follower_loop tt on a patched copy).
- **Three of the model's 60 stages runs reported an error.** In the CI run on commit 431dff8, the stages deck at tt
  sample 16 and ss_cold samples 6 and 16 logged "out of range for ^" in the xhigh_po model of two clamp
  degeneration segments while the operating point was searched. ngspice went on through gmin stepping and finished,
  but model/bench.py refuses a deck whose log holds an error, so model_threshold had no value for those samples. The
  same runs had no error on commit 851fe17. Extracted devices draw their mismatch in netlist order, so the new
  blocks gave the clamp's segments other draws (not traced value by value). Fix: the stages deck puts the 1e15 Ohm
  shunt of the whole-circuit decks on every node. Rerun by hand with signoff's ngspice settings, the three decks log
  no error, and in them and one more sample at tt and ff_hot the rest of out1 and out2 moved by at most 0.35 uV.
- The three blocks have no configurations of their own yet: the lock holds no row for them, so each is checked where
  a bench uses it, reset and ls_up in signoff/dac.toml and ls_down in signoff/comparator.toml, with a planted LVS
  fault each (Planted faults), and simulated extracted in every bench of the channel. They stand on the open list.
- **CI with every block drawn.** .ci/run on a clean clone of commit 431dff8 (03:08 to 03:31 UTC) ended SIGNOFF PASS
  for ota, comparator, dac and clamp and SIGNOFF FAIL for swellsense, on the two entries above. After their fixes,
  .ci/run on a clean clone of commit cde8d25 (03:41 to 04:04 UTC) took 23 min 16 s and ended SIGNOFF PASS for all
  five configurations. The channel's sign-off spent 1036 s on its rows and 97 s on its faults. The refresh bench,
  still the longest deck, took 447 to 497 s at each corner against 350 to 367 s in the CI run on commit f1d0a27. Run
  alone at tt beside one other deck, it took 394 s on commit 431dff8 and 354 s on commit 851fe17, so the three
  extracted blocks cost it about 11% and the rest of the rise is load. ls_up_delay rose to 26.69 ns at ss_cold
  (15.88 on the schematic) against its 100, and the droop rows read 61.1, -4.43 and 2.34 uV at ff_hot against 80, 80
  and 1000.

