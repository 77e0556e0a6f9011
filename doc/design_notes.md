# Design notes

Each entry is a failure met while building the first cut, with its cause and the fix taken. A figure names the run
that made it; `sim BENCH C` stands for `signoff sim signoff/swellsense.toml BENCH --corner C` on the schematic.

## Channel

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
- **Wake-up error after a long power-down, open.** After one second of activity and 100 ms of power-down the rest
  level after the wake-up differs from the one before it. Opening the tie during the OTAs' start-up made that 4 mV;
  with the order above it is some tenths of a millivolt, which stage 1 amplifies by about 40. At ready out1 and out2
  are 7.0 and 2.3 mV from rest at tt, 13.9 and 11.2 mV at ss_cold, 56 and 33 mV at ff_hot (make test on 0e0dbf6),
  against 5 mV, and the wake bench reads 1000 ms at every corner. The row wake_time is on the open list.
- **Reset switches leaked.** Minimum NMOS switches (L = 0.5 um) leak 33 pA at ff and 70 C with their gate at 0 V;
  with L = 2 um it is about a femtoampere. Every switch on the held nodes and rst are 2 um long.
- **Droop at ff_hot, open.** VREST droops by 1.66 mV and VTH - VREST by 1.38 mV in one second at ff_hot (make test on 0e0dbf6);
  junction leakage of the minimum drains on the top plates is the cause. This is case 4 of the second review.

## Simulation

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
- **join is a SystemVerilog keyword**, so the RTL port is join_rest; the analog net keeps the name join.
- **d_cosim takes vectors MSB first**, which first reversed the threshold code.

## Blocks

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

## CI

The CI command (`make test`, the whole `signoff run`) took 3 min 52 s of wall time and 14 min of CPU on 8 cores
(run on commit 0e0dbf6, 2026-12-23 00:11 UTC). The longest deck is the refresh bench at tt, 171 s of ngspice
analysis; each wake-bench run takes 113 to 118 s and the channel bench 64 s.

Missed figures in that run:

| row | figure | limit | corner |
|---|---|---|---|
| wake_time | 1000 ms (outputs not within 5 mV of rest in the run) | 10 ms | every corner |
| rest_droop | -1662 uV | within 80 uV | ff_hot |
| threshold_droop | 1376 uV | within 1000 uV | ff_hot |

The model, agreement and flow rows are not built yet and have no figure.
