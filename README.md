# swellsense

swellsense is the sensing channel of an implantable cardiac pacemaker on SKY130. It amplifies the intracardiac
electrogram with a peak gain of 660 in a 70 to 200 Hz band, compares it with a threshold set by a four-bit
sensitivity code, and raises `detect` on each heartbeat. It runs from a 2.0 to 2.8 V lithium-iodine cell and draws
at most 400 nA. It powers down during the blanking period after each pace and wakes in a fixed number of clock
cycles.

```
 electrode  C1    R1a     R1b           R2                 C3    R3           R4
 source  ---||---/\/\--+--/\/\--+--------/\/\---+    out1 ---||---/\/\--+------/\/\---+
 (R_el)                C5       |               |                       |             |
                      VSS  in1 -+--[ota 1]------+- out1           in2 --+--[ota 2]----+- out2 --+-- 50 pF
                              VREST -+                                  VREST -+                |
                                                                                    [comparator]-+-- cmp
   iref -> [bias] -> bias lines to both OTAs and the comparator                  VTH -+
   [reset] holds in1, out1, in2, out2 at rest in power-down      [dac] -> VREST, VTH
   clk, pd, c[3:0] -> [sequencer, VDDL] -> [ls_up] -> VBAT-side controls
   cmp -> [ls_down] -> sequencer -> detect, ready
```

The analog blocks are hand-written SPICE subcircuits in `spice/`, the sequencer is SystemVerilog in `rtl/`, and the
testbenches are plain ngspice decks in `benches/`. The datasheet is `doc/datasheet.md`.

## Results

The table below is spec/table.md of `make test` (the CI command: `signoff run signoff/swellsense.toml`), run on
2026-12-23 at 00:11 UTC on commit 0e0dbf6, with the circuits, benches and configuration of this release. Every row
ran on the schematic netlists, since no block is drawn yet. "Where" is the worst corner. A missed row is on the open
list, signoff/pending, with its reason; the wake-up row reads 1000 ms because the OTA outputs were not within 5 mV of
rest by the end of its run.

| Row | Limit | Worst | Unit | Where | Status |
|---|---|---|---|---|---|
| battery-rail current when active, including the DAC refresh, extracted OTAs, reference and logic rail excluded | at most 400 | 222.71 | nA | tt | met on the schematic |
| battery-rail current in power-down, transistors | at most 10 | 0.14315 | nA | ff_hot | met on the schematic |
| release of power-down to ready, with each OTA output within 5 mV of rest, transistors | at most 10 | 1000 | ms | tt | missed on the schematic |
| output edges (detect, or ready falling) before ready rises | at most 0 | 0 |  | tt | met on the schematic |
| of three 1.0 mV standard triangles (2 ms rise, 13 ms fall) at code 0, those detected; whole circuit, extracted OTAs | at least 3 | 3 |  | tt | met on the schematic |
| comparator input offset, untrimmed, mean and three sigma of fixed-seed mismatch, at threshold levels across the input range | at least -15, at most 15 | 10.714 | mV | ss_cold level=24, 3sigma of 30 samples | met on the schematic |
| OTA phase margin at a closed-loop gain of 20 into 50 pF, extracted | at least 50 | 59.196 | deg | ff_hot | met on the schematic |
| first-stage loop phase margin at its gain of 33 with its real load | at least 50 | 87.828 | deg | ss_cold | met on the schematic |
| model, untrimmed: worst code's \|threshold - (c+1)*VDD/(32*660)\| over 15% of that plus 40 uV | at most 1 |  |  |  | not measured |
| model against transistors on the code-0 standard-triangle threshold | at most 10 |  | % |  | not measured |
| whole circuit on transistors at code 15: 1.0 mV triangles ignored, 6.4 mV triangles detected | at most 0 | 0 |  | tt | met on the schematic |
| self-checking sequencer bench against its reference model, Icarus | at most 0 | 0 |  | tt | met |
| sequencer outputs that are unknown after reset, Icarus | at most 0 | 0 |  | tt | met |
| worst setup or hold slack of the routed sequencer at the slow corner, 5% derate | at least 0 |  | ns |  | not measured |
| worst setup or hold slack of the routed sequencer at the fast corner, 5% derate | at least 0 |  | ns |  | not measured |
| routing and DRC violations of the routed sequencer | at most 0 |  |  |  | not measured |
| electrode-referred noise from 70 to 200 Hz, estimated from .noise | at most 12 | 8.595 | uVrms | ff_hot | met on the schematic (stretch) |
| comparator delay for a 100 mV step with 15 mV overdrive | at most 40 | 27.482 | us | ss_cold | met on the schematic (stretch) |
| VREST change over one second of holding after a refresh, DAC and reset switches with their real drivers | at least -80, at most 80 | -1662.5 | uV | ff_hot | missed on the schematic |
| VTH - VREST change over one second of holding after a refresh | at least -1000, at most 1000 | 1375.7 | uV | ff_hot | missed on the schematic |
| detects raised by two threshold refreshes with a silent electrode at code 0, whole circuit | at most 0 | 0 |  | tt | met on the schematic |
| VREST change across a threshold refresh while active, whole circuit | at least -80, at most 80 | 43.486 | uV | tt | met on the schematic |

## Set-up

The project needs ngspice 45 with XSPICE and its Icarus co-simulation library (`ivlng.so`), Icarus Verilog, the
sky130A PDK under `$PDK_ROOT`, and `signoff`, the sign-off tool that judges every row of the specification. Only a
last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that every failure is on the
open list in `signoff/pending`.

Build the sequencer and run the whole channel at the typical corner:

    make channel

Run the tests (every bench at every corner of its rows, then the open list):

    make test

`make plots` draws the datasheet's curves; it needs matplotlib (pip install matplotlib).
