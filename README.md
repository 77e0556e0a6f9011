# swellsense

swellsense is the sensing channel of an implantable cardiac pacemaker on SKY130. It amplifies the intracardiac
electrogram with a gain of 660 at 120 Hz, between corner frequencies of 70 and 200 Hz, compares it with a threshold
set by a four-bit sensitivity code, and raises `detect` on each heartbeat. It runs from a 2.0 to 2.8 V
lithium-iodine cell and draws at most 400 nA. It powers down during the blanking period after each pace and wakes in
a fixed number of clock cycles, with each OTA first recharging its own coupling capacitor as a follower. Each stage
rests on a DAC plate of its own at a quarter of the supply, and a clamp keeps stage 2 in its loop under large signals.

```
 electrode  C1  rc1  R1a     R1b           R2            C3  rc3  R3           R4
 source  ---||---+---/\/\--+--/\/\--+--------/\/\---+  out1 ---||---+---/\/\--+------/\/\---+
 (R_el)          |        C5        |               |               |         |             |
                 |       VSS  in1 --+--[ota 1]------+- out1         |   in2 --+--[ota 2]----+- out2 --+-- 50 pF
                 |             vrest1 -+                            |    vrest2 -+                    |
   [reset] island 1: in1, out1, rc1      island 2: in2, out2, rc3 --+  [clamp] in2 to out2  [comparator]----+-- cmp
   iref -> [bias] -> bias lines to both OTAs, the clamp and the comparator, boosted ten times during a recharge
   [dac] -> vrest1, vrest2, VTH   clk, pd, c[3:0] -> [sequencer, VDDL] -> [ls_up] -> VBAT-side controls
   cmp -> [ls_down] -> sequencer -> detect, ready
```

The analog blocks are hand-written SPICE subcircuits in `spice/`, the sequencer is SystemVerilog in `rtl/`, the
testbenches are plain ngspice decks in `benches/`, and every analog block is drawn by a klayout.db script in
`layout/`; the top level is still a schematic. The datasheet is `doc/datasheet.md`, and the failures met on the way
are in `doc/design_notes.md`.

## Results

The CI command (`make test`, run by .ci/run on a clean clone with ../shared beside it and an empty HOME) ran on
commit cde8d25 on 2026-12-24 from 03:41 to 04:04 UTC, 23 min 16 s of wall time on this 8-core machine against an
aim of 25 minutes; that time is a benchmark figure of the run, not a timed test. It ended SIGNOFF PASS for
swellsense, ota, comparator, dac and clamp. The longest deck was the refresh bench, 447 to 497 s of ngspice at each
corner, since the sequencer forces its refresh 2 s after the last one. Every row's figures are in the datasheet's
results table. The same command on the tree of commit 0422fd8, which redraws every block shape for shape, ran from
04:35 to 04:58 UTC in 22 min 18 s and ended SIGNOFF PASS for all five configurations again.
On a clean clone of commit e36d103, after the lock gained the limits files of the reset switches, both level
shifters and the macro, it ran from 16:58 to 17:20 UTC in 21 min 26 s, ended SIGNOFF PASS for all five configurations and passed the model's 80 unit tests. Only a last line of
SIGNOFF PASS from `signoff run` is signed off.

## Set-up

The project needs ngspice 45 with XSPICE and its Icarus co-simulation library (`ivlng.so`), Icarus Verilog, Yosys
with `read_slang`, Magic, Netgen, KLayout and a Python with its `klayout` module (`$PYTHON_EXE`, or `python3`),
OpenROAD-flow-scripts under `$FLOW_HOME`, the sky130A PDK under `$PDK_ROOT`, a `python3` with NumPy and pytest for the
model, and `signoff`, the sign-off tool that judges every row of the specification. Only a last line of
`SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that every failure is on the open list in
`signoff/pending`. .ci/run installs NumPy and pytest in a virtual environment of its own.

Build the sequencer and the layouts, and run the whole channel at the typical corner:

    make channel

Run the tests (the model's unit tests, then every bench of the channel's configuration and of each drawn block's own
at every corner of its rows, the planted faults, then the open list):

    make test

The model of errors and noise (model/channel.py) takes its parameters from block decks that model/bench.py runs at
each corner and mismatch sample; the model and agreement benches of signoff/swellsense.toml call it. The sequencer
goes through the OpenROAD flow by `make flow` (flow/run.sh), which the flow bench also runs.

Runs outside CI:

    make records          # the model's threshold of every code and noise spectrum at each corner, into doc/model_records.md
    make crossings        # each block's shortest bench at the crossings of the ranges, into build/long
    make first-power-up   # the first power-up from 0 V at three corners, into build/long
    make offset-samples   # the drawn comparator's offset from 300 mismatch samples at ss_cold and level 24
    make large-beats      # one 5, 20 or -20 mV standard triangle at code 0 at three corners: its detect edges
    make plots            # the datasheet's curves; needs matplotlib (pip install matplotlib)
