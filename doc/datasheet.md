# swellsense datasheet

swellsense is the sensing channel of an implantable pacemaker on SKY130. Two class AB Miller OTAs form two inverting
stages around an external network with a peak gain of 660 between 70 and 200 Hz. A comparator compares the second
stage's output with a threshold from a 5-bit capacitive DAC, and a sequencer on the 1.8 V logic rail raises `detect`
on each heartbeat. Every figure below is from the schematic (no layout is drawn yet) and names the run that made it.

## Pins

| pin | direction | domain | function |
|---|---|---|---|
| vbat | supply | 2.0 to 2.8 V | battery |
| vss | supply | 0 V | ground |
| vddl | supply | 1.62 to 1.98 V | logic rail |
| iref | input | vbat | 20 nA reference current, sunk by the chip; opened in power-down |
| in1, out1 | analog | vbat | stage-1 inverting input and output |
| in2, out2 | analog | vbat | stage-2 inverting input and output (50 pF load) |
| clk | input | vddl | 32.768 kHz |
| pd | input | vddl | power-down, asynchronous, active high |
| c[3:0] | input | vddl | sensitivity code |
| ready | output | vddl | high once the channel has woken up |
| detect | output | vddl | high on a heartbeat, for at least 2 ms |

pd must be high while VDDL comes up, because the sequencer is defined only once pd has cleared it.

## External network

| part | value | role |
|---|---|---|
| R_el | 1 kOhm | electrode and lead |
| C1 | 100 nF | coupling capacitor |
| R1a, R1b | 150 kOhm each | stage-1 input, split |
| C5 | 10.6 nF | midpoint of R1 to vss, 200 Hz low-pass |
| R2 | 11.8 MOhm | stage-1 feedback |
| C3, R3 | 1.14 nF, 2 MOhm | stage-2 input, 70 Hz high-pass |
| R4 | 46.5 MOhm | stage-2 feedback |
| C_L | 50 pF | load on out2 |

## Operation

Both stages rest at VREST, the top plate of a 32-unit array of 1 pF MIM capacitors. The threshold VTH is the top
plate of a second array of 32 units, whose bottom plates are binary groups of 1, 2, 4, 8 and 16 units. A refresh
ties both top plates to VBAT with 24 bottom plates at VBAT, releases them and takes every bottom plate to VSS, so
both sit a quarter of VBAT up, plus a few percent from the gate loads on the plates (0.82 V at 2.8 V and tt). The
threshold array then raises 1+c units, which sets VTH - VREST to (1+c) VBAT/32 within the plates' gate loads.

The sequencer takes one action on each clock edge after pd is released and synchronised:

| cycle | action |
|---|---|
| 0 | join opens (hold node from VREST) |
| 1 | tie closes, bottom plates to the 8/24 pattern |
| 2, 3 | rst closes and opens (top plates to VBAT) |
| 4 | every bottom plate to VSS |
| 5 | bias released; the OTAs follow VREST on the hold node |
| 36 | tie opens |
| 37 | hold opens, each OTA in its own loop |
| 38 | threshold array raises 1+c units (c through two flops) |
| 256 | ready rises |
| 257 on | detect follows cmp (two flops) and falls after cmp has been low for 2 ms |

Every second while ready, the threshold array returns to level 8, the tie closes and opens again, and the array
raises 1+c units; detect holds its value and cmp is ignored from the start of this refresh until eight cycles after.
In power-down every bias line is at its off rail, iref is open, the OTA tails and input-pair drains are clamped, the
hold and join switches hold in1, out1, in2 and out2 at VREST, and ready and detect are low.

## Characteristics

Figures from `make test` (signoff run of signoff/swellsense.toml) on commit 0e0dbf6, 2026-12-23 00:11 UTC,
schematic netlists. tt is
2.8 V and 27 C; ss_cold is 2.0 V and 0 C; ff_hot is 2.8 V and 70 C.

| parameter | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| battery current, active (nA) | 222.7 | | | at most 400, tt |
| battery current, power-down (nA) | | | 0.14 | at most 10, ff_hot |
| OTA quiescent current, each (nA) | 85.0 | 75.7 | 86.9 | |
| OTA phase margin, gain 20 into 50 pF (deg) | 61.3 | 63.2 | 59.2 | at least 50 |
| OTA unity-gain frequency of that loop (Hz) | 2313 | 2030 | 2302 | |
| stage-1 loop phase margin (deg) | 88.6 | 87.8 | 89.2 | at least 50 |
| comparator offset, mean and 3 sigma of 30 samples (mV) | -10.0 to 9.2 | -9.2 to 10.7 | -10.3 to 5.4 | within 15 |
| comparator delay, 100 mV step, 15 mV overdrive (us) | 23.0 | 27.5 | 22.7 | at most 40 (stretch) |
| noise from 70 to 200 Hz, electrode-referred (uVrms) | 7.6 | 7.3 | 8.6 | at most 12 (stretch) |
| peak gain, electrode to out2 | 665 | 667 | 661 | 660 (plan) |
| 3 dB edges of the channel (Hz) | 45.5, 289 | 45.6, 280 | 45.3, 287 | |
| stage poles at 45 deg phase, low-pass and high-pass (Hz) | 140, 67.6 | | | 200, 70 (network) |
| three 1.0 mV triangles at code 0, detected | 3 | 3 | 3 | 3 |
| VREST droop over 1 s (uV) | 11 | | -1662 | within 80 (own row) |
| VTH - VREST droop over 1 s (uV) | 88 | | 1376 | within 1000 (own row) |

Every figure is from that run: the OTA current and loop frequency are printed by the ota_loop bench, the gain and
edges by the noise bench. The stage poles were added to the noise bench afterwards and are from `signoff sim` of it
at tt on the next commit; stage 1's own loop adds lag at 200 Hz, which moves its 45 deg point down to 140 Hz.

## Curves

![Channel gain](img/gain.png)

The gain from the electrode to out2 with both OTAs in the external network, at tt (noise bench). The 3 dB edges
lie at 45 and 289 Hz, since the network places its poles at 70 and 200 Hz.

![Channel bench](img/channel.png)

The channel bench at tt: a 5 mV battery step and a 1.0 mV triangle at code 0, a power-down, then two 1.0 mV and two
6.4 mV triangles at code 15. Both curves are drawn by `make plots` (scripts/plots.py).

## Limitations

The open list, signoff/pending, holds every row that is not met yet, with its figure. In short: the wake-up does
not yet bring both OTA outputs within 5 mV of rest at ready; VREST and VTH droop by more than their budget at ff and
70 C; the model, the layout and the logic flow are not built yet.
