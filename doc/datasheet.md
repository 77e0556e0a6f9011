# swellsense datasheet

swellsense is the sensing channel of an implantable pacemaker on SKY130. Two class AB Miller OTAs form two inverting
stages around an external network with a gain of 660 at 120 Hz, between corner frequencies of 70 and 200 Hz. A
comparator compares the second stage's output with a threshold from a 5-bit capacitive DAC, and a sequencer on the
1.8 V logic rail raises `detect` on each heartbeat. During every wake-up each OTA runs as a follower on its own hold
island and recharges the coupling capacitor of its stage, so the channel starts at its own rest after any power-down.
The OTA core and the bias block are drawn; every other block is simulated as its schematic with estimated wire loads.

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

Both stages rest at VREST, the top plate of a 32-unit array of 1 pF MIM capacitors. The threshold VTH is the top
plate of a second array of 32 units, whose bottom plates are binary groups of 1, 2, 4, 8 and 16 units. A refresh
ties both top plates to VBAT with 24 bottom plates at VBAT, releases them and takes every bottom plate to VSS, so
both sit a quarter of VBAT up, plus a few percent from the gate loads on the plates. The threshold array then raises
1+c units, which sets VTH - VREST to (1+c) VBAT/32 within the plates' gate loads.

In power-down every bias line is at its off rail and iref is open. The reset block closes hold, which ties in1 to out1
and in2 to out2, and recharge, which adds rc1 and rc3. Each island floats with its capacitor and keeps its charge.
ready and detect are low.

After pd is released and passes a two-flop synchroniser, the sequencer takes one action on each clock edge. Edge 0
comes two or three clock periods after the release.

| edge | action |
|---|---|
| 0 | tie closes, bottom plates to the 24 and 8 pattern |
| 1, 2 | rst closes and opens (top plates to VBAT) |
| 3 | every bottom plate to VSS |
| 4 | bias released with boost: both OTAs follow VREST on their islands with ten times their bias (coarse recharge) |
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
- At the first power-up C1 is empty. Detect is not valid until it has settled, which took 295 ms at tt, 252 ms at ss_cold and 291 ms at ff_hot
  after the first release of pd, the last edge of detect in `make first-power-up` with the circuit files of commit 3292fe2.
  We advise 500 ms. The controller must ignore detect for that long after the first
  release of pd; no detect rose after it in the rest of each run.
- A refresh while active blinds the channel for about 9.3 ms, ending about 75 ms after detect falls, which lies in
  the ventricular refractory period.

## Characteristics

Figures from the CI command (`make test`: `signoff run` of signoff/swellsense.toml and signoff/ota.toml) on commit
0f57240, 2026-12-23, from 06:29 to 06:45 UTC. tt is 2.8 V and 27 C; ss_cold is 2.0 V and 0 C with high passives;
ff_hot is 2.8 V and 70 C with low passives. The OTA and the bias block are simulated from their extracted layouts
(capacitance only) in every bench; the reset switches, DAC, comparator and level shifters from their schematics.

| parameter | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| battery current, active, 110 ms with a wake-up and a refresh (nA) | 290.0 | | | at most 400, tt |
| battery current, power-down (nA) | | | 0.155 | at most 10, ff_hot |
| release of pd to ready, outputs within 5 mV of rest (ms) | 9.24 | 9.24 | 9.24 | at most 10 |
| the same after a 10 mV battery rise, out2 at the high rail, out1 at either rail (ms) | 9.24 | 9.24 | 9.24 | at most 10 |
| distance of either OTA output from VREST after ready, 3 sigma of 8 samples (mV) | 3.11 | | | at most 5 |
| output edges before ready | 0 | 0 | 0 | 0 |
| three 1.0 mV triangles at code 0, detected | 3 | 3 | 3 | 3 |
| code 15: 1.0 mV triangles ignored, 6.4 mV detected, wrong decisions | 0 | | | 0 |
| false detects across refreshes while active | 0 | 0 | 0 | 0 |
| out2 from VREST at the end of a refresh's blind window (mV) | 1.09 | 0.72 | 1.42 | at most 5 |
| VREST step while live (uV) | 0.03 | 0.02 | 0.05 | at most 80 |
| VREST droop over 1 s (uV) | 3.3 | | 27.2 | within 80 |
| VTH - VREST droop over 1 s (uV) | -0.6 | | -84.4 | within 1000 |
| OTA quiescent current, each (nA) | 85.0 | 75.7 | 87.0 | |
| OTA open-loop gain (dB) | 76.6 | 75.6 | 75.8 | |
| OTA phase margin, gain 20 into 50 pF (deg) | 60.75 | 62.62 | 58.67 | at least 50 |
| stage-1 loop phase margin (deg) | 87.6 | 86.8 | 88.1 | at least 50 |
| follower phase margin on island 1, normal and boosted (deg) | 60.7, 76.3 | 64.0, 80.4 | 58.1, 73.5 | at least 45 |
| comparator offset, mean and 3 sigma of 30 samples, levels 9, 16, 24 (mV) | -11.6 to 7.6 | -10.6 to 9.1 | -11.8 to 5.1 | within 15 |
| comparator delay, 100 mV step, 15 mV overdrive (us) | 22.5 | 27.4 | 22.1 | at most 40 (stretch) |
| noise from 70 to 200 Hz, electrode-referred, from .noise (uVrms) | 8.65 | 8.28 | 9.80 | at most 12 (stretch) |
| gain at 120 Hz, electrode to out2 | 669 | 670 | 665 | 660 (plan) |
| 3 dB edges of the channel (Hz) | 50.4, 295 | 50.2, 284 | 50.1, 294 | |

The OTA current, gain and loop figures are printed by the ota_loop bench, the gain and edges by the noise bench, in
the same run. Blank cells are corners that the row does not bind. The model, agreement and logic-flow rows are not
built yet (signoff/pending).

## Curves

![Channel gain](img/gain.png)

The gain from the electrode to out2 with both OTAs in the external network, at tt (noise bench).

![Channel bench](img/channel.png)

The channel bench at tt: a 5 mV battery step and a 1.0 mV triangle at code 0, a power-down, then two 1.0 mV and two
6.4 mV triangles at code 15. The refresh under hold about 70 ms after the first 6.4 mV detect shows as a pulse of VTH
and VREST. Both curves are drawn by `make plots` (scripts/plots.py) from runs at tt of the benches, with the circuit files of commit 3292fe2.

![OTA layout](img/ota_layout.png)

The OTA core, 91 by 72 um (6505 um2), drawn by layout/ota.py: the input pair in ABBA with dummies in its own n-well on
the tail (middle), Cc at its right, the first-stage load stacks in common centroid (bottom left), the class AB
mirrors (top and bottom right) and the zero resistor along the bottom edge. The bias block (824 um2) is drawn by
layout/bias.py. Both pass DRC in KLayout and Magic and match their schematics in netgen (same run).

## Limitations

The open list, signoff/pending, holds the rows and parts not built yet: the model of errors and noise with its
agreement run, the sequencer through OpenROAD, and two planted faults. The reset switches, DAC, comparator and level
shifters are not drawn.
