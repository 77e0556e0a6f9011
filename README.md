# swellsense

swellsense is the sensing channel of an implantable cardiac pacemaker on SKY130. It amplifies the intracardiac
electrogram with a gain of 660 at 120 Hz, between corner frequencies of 70 and 200 Hz, compares it with a threshold
set by a four-bit sensitivity code, and raises `detect` on each heartbeat. It runs from a 2.0 to 2.8 V
lithium-iodine cell and draws at most 400 nA. It powers down during the blanking period after each pace and wakes in
a fixed number of clock cycles, with each OTA first recharging its own coupling capacitor as a follower.

```
 electrode  C1  rc1  R1a     R1b           R2            C3  rc3  R3           R4
 source  ---||---+---/\/\--+--/\/\--+--------/\/\---+  out1 ---||---+---/\/\--+------/\/\---+
 (R_el)          |        C5        |               |               |         |             |
                 |       VSS  in1 --+--[ota 1]------+- out1         |   in2 --+--[ota 2]----+- out2 --+-- 50 pF
                 |              VREST -+                            |     VREST -+                    |
   [reset] island 1: in1, out1, rc1      island 2: in2, out2, rc3 --+                 [comparator]----+-- cmp
   iref -> [bias] -> bias lines to both OTAs and the comparator, boosted ten times during a recharge
   [dac] -> VREST, VTH         clk, pd, c[3:0] -> [sequencer, VDDL] -> [ls_up] -> VBAT-side controls
   cmp -> [ls_down] -> sequencer -> detect, ready
```

The analog blocks are hand-written SPICE subcircuits in `spice/`, the sequencer is SystemVerilog in `rtl/`, the
testbenches are plain ngspice decks in `benches/`, and the OTA core and the bias block are drawn by klayout.db
scripts in `layout/`. The datasheet is `doc/datasheet.md`, and the failures met on the way are in
`doc/design_notes.md`.

## Results

The table below is spec/table.md of the CI command (`make test`, run by .ci/run on a clean clone) on commit 11ea164,
2026-12-23 from 07:41 to 08:08 UTC (27 minutes of wall time on 8 cores; the longest deck was the refresh bench at
291 s of ngspice analysis, and each agreement staircase took about 220 s). It ended SIGNOFF PASS for both
configurations, with every planted fault caught and nothing on the open list, signoff/pending. "Where" is the worst
corner. The OTA and the bias block were simulated from their extracted layouts in every bench; "on the schematic"
means that some other block of that bench was simulated from its schematic. The model rows come from the model's
block decks, and the flow rows from the routed sequencer. The OTA's own configuration, signoff/ota.toml, passed DRC,
LVS and extraction, with a phase margin of 58.67 deg worst on the extracted OTA and its planted layout fault caught.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| battery-rail current when active, including the DAC refresh, extracted OTAs, reference and logic rail excluded | at most 400 | 290.03 | nA | tt | 290.03 | 290.03 | met on the schematic |
| battery-rail current in power-down, transistors | at most 10 | 0.15547 | nA | ff_hot | 0.15547 | 0.15547 | met on the schematic |
| release of power-down to ready, with each OTA output within 5 mV of rest, transistors | at most 10 | 9.2419 | ms | tt | 9.2419 | 9.2419 | met on the schematic |
| output edges (detect, or ready falling) before ready rises | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| of three 1.0 mV standard triangles (2 ms rise, 13 ms fall) at code 0, those detected; whole circuit, extracted OTAs | at least 3 | 3 |  | tt | 3 | 3 | met on the schematic |
| comparator input offset, untrimmed, mean and three sigma of fixed-seed mismatch, at threshold levels across the input range | at least -15, at most 15 | -11.82 | mV | ff_hot level=9, 3sigma of 30 samples | -11.82 | 9.1225 | met on the schematic |
| OTA phase margin at a closed-loop gain of 20 into 50 pF, extracted | at least 50 | 58.674 | deg | ff_hot | 58.674 | 62.619 | met |
| first-stage loop phase margin at its gain of 33 with its real load | at least 50 | 86.827 | deg | ss_cold | 86.827 | 88.1 | met |
| model, untrimmed: worst code's \|threshold - (c+1)*VDD/(32*660)\| over 15% of that plus 40 uV | at most 1 | 0.32186 |  | ff_hot, 3sigma of 20 samples | -0.066983 | 0.32186 | met on the schematic |
| model against transistors on the code-0 standard-triangle threshold | at most 10 | 1.25 | % | tt | 1.25 | 1.25 | met on the schematic |
| whole circuit on transistors at code 15: 1.0 mV triangles ignored, 6.4 mV triangles detected | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| self-checking sequencer bench against its reference model, Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| sequencer outputs that are unknown after reset, Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup or hold slack of the routed sequencer at the slow corner, 5% derate | at least 0 | 0.6072 | ns | tt | 0.6072 | 0.6072 | met |
| worst setup or hold slack of the routed sequencer at the fast corner, 5% derate | at least 0 | 0.1504 | ns | tt | 0.1504 | 0.1504 | met |
| routing and DRC violations of the routed sequencer | at most 0 | 0 |  | tt | 0 | 0 | met |
| electrode-referred noise from 70 to 200 Hz, estimated from .noise | at most 12 | 9.7977 | uVrms | ff_hot | 8.2795 | 9.7977 | met (stretch) |
| comparator delay for a 100 mV step with 15 mV overdrive | at most 40 | 27.414 | us | ss_cold | 22.075 | 27.414 | met on the schematic (stretch) |
| OTA 1 loop phase margin as a follower on island 1 with C1 through the recharge path, boosted bias (coarse recharge) | at least 45 | 73.454 | deg | ff_hot | 73.454 | 80.378 | met on the schematic |
| OTA 1 loop phase margin as a follower on island 1 with C1 through the recharge path, normal bias (fine recharge) | at least 45 | 58.08 | deg | ff_hot | 58.08 | 64.036 | met on the schematic |
| VREST change over one second of holding after a refresh, DAC with its real drivers | at least -80, at most 80 | 27.205 | uV | ff_hot | 3.2693 | 27.205 | met on the schematic |
| VTH - VREST change over one second of holding after a refresh | at least -1000, at most 1000 | -84.398 | uV | ff_hot | -84.398 | -0.59413 | met on the schematic |
| largest distance of either OTA output from VREST from ready to 20 ms after the wake-up, mean and three sigma of fixed-seed mismatch | at most 5 | 3.1119 | mV | tt, 3sigma of 8 samples | -0.49983 | 3.1119 | met on the schematic |
| release of power-down to ready, outputs within 5 mV of rest, after the battery rose by 10 mV since the last refresh | at most 10 | 9.2419 | ms | ss_cold case=1 | 9.2419 | 9.2419 | met on the schematic |
| release of power-down to ready, outputs within 5 mV of rest, after a power-down that began with out2 at the high rail | at most 10 | 9.2419 | ms | tt case=2 | 9.2419 | 9.2419 | met on the schematic |
| release of power-down to ready, outputs within 5 mV of rest, after a power-down that began with out1 at the low rail | at most 10 | 9.2419 | ms | tt case=3 | 9.2419 | 9.2419 | met on the schematic |
| release of power-down to ready, outputs within 5 mV of rest, after a power-down that began with out1 at the high rail | at most 10 | 9.2419 | ms | tt case=4 | 9.2419 | 9.2419 | met on the schematic |
| detects raised across refreshes while active at code 0: two seconds of silent electrode, a refresh forced under interference, a refresh after detect falls | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| out2 distance from VREST at the end of the blind window of each refresh while active | at most 5 | 1.4199 | mV | ff_hot | 0.71561 | 1.4199 | met on the schematic |
| refresh bench cases that did not happen as planned: the forced refresh at 2 s with detect high, and the refresh after detect falls | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| largest VREST step while the amplifier is live, through a 1 ms high-pass, silent electrode, from 20 ms after each refresh | at most 80 | 0.053437 | uV | ff_hot | 0.023119 | 0.053437 | met on the schematic |

## Set-up

The project needs ngspice 45 with XSPICE and its Icarus co-simulation library (`ivlng.so`), Icarus Verilog, Yosys
with `read_slang`, Magic, Netgen, KLayout and a Python with its `klayout` module (`$PYTHON_EXE`, or `python3`),
OpenROAD-flow-scripts under `$FLOW_HOME`, the sky130A PDK under `$PDK_ROOT`, a `python3` with NumPy and pytest for the
model, and `signoff`, the sign-off tool that judges every row of the specification. Only a last line of
`SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that every failure is on the open list in
`signoff/pending`. .ci/run installs NumPy and pytest in a virtual environment of its own.

Build the sequencer and the layouts, and run the whole channel at the typical corner:

    make channel

Run the tests (the model's unit tests, then every bench of both configurations at every corner of its rows, the
planted faults, then the open list):

    make test

The model of errors and noise (model/channel.py) takes its parameters from block decks that model/bench.py runs at
each corner and mismatch sample; the model and agreement benches of signoff/swellsense.toml call it. The sequencer
goes through the OpenROAD flow by `make flow` (flow/run.sh), which the flow bench also runs.

Runs outside CI:

    make records          # the model's threshold of every code and noise spectrum at each corner, into doc/model_records.md
    make crossings        # each block's shortest bench at the crossings of the ranges, into build/long
    make first-power-up   # the first power-up from 0 V at three corners, into build/long
    make plots            # the datasheet's curves; needs matplotlib (pip install matplotlib)
