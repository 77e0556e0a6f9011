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

RESULTS_TABLE

## Set-up

The project needs ngspice 45 with XSPICE and its Icarus co-simulation library (`ivlng.so`), Icarus Verilog, the
sky130A PDK under `$PDK_ROOT`, and `signoff`, the sign-off tool that judges every row of the specification. Only a
last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that every failure is on the
open list in `signoff/pending`.

Build the sequencer and run the whole channel at the typical corner:

    make channel

Run the tests (every bench at every corner of its rows, then the open list):

    make test
