Design review
=============

Each line below is a failing case found by reading the plan, with its severity, the fix taken and the test or
run that covers it now. "Not yet covered" names the later work that will cover it.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A stage-2 network with C3 into a split R3 and C5 at its midpoint makes the two poles interact (48 and 292 Hz,
       peak 384), so a model built on 70 and 200 Hz sits 15% from the transistors.
     - serious
     - The 200 Hz pole is a shunt at the middle of the stage-1 input resistor, and stage 2 is a single 70 Hz
       high-pass. Each stage has its gain at 120 Hz.
     - noise bench (prints both poles and the peak gain); model_agreement not yet built
   * - 2
     - The input threshold was defined through a resistor gain that no input sees.
     - serious
     - The threshold is the amplitude of a 120 Hz sine that trips the comparator, divided by the real gain there.
     - not yet covered: model_threshold and model_agreement come with the model
   * - 3
     - A rest level held against VBAT follows VBAT/4, and an in-band battery dip of 0.9 mV crosses the code-0
       threshold.
     - serious
     - The refresh ends with every rest bottom plate at VSS; the input pair's wells are tied to their sources.
     - channel bench: 5 mV battery step at code 0, no detect
   * - 4
     - Hold tied out1 and in2 through one node with a slow stage-2 ladder, so an OTA offset difference of 1 mV left
       5 mV at out2 at ready.
     - serious
     - Single-pole stage 2 (2.3 ms), ready at cycle 256.
     - wake bench at each corner (wake_time, missed); the mismatch run of the wake bench is not yet made
   * - 5
     - The tie opened and the threshold code stepped on one edge through separate level shifters.
     - serious
     - One action per clock edge, each switch opening before the next closes.
     - sequencer testbench, row logic_bench (order and cycle of every control edge)
   * - 6
     - Junction leakage droops VREST and VTH by millivolts a second; a wake-up amplifies a VREST step about 60 times.
     - serious
     - Arrays of 32 pF, at most two switches on VREST, threshold refreshed every second.
     - droop bench, rows rest_droop and threshold_droop (both missed at ff_hot); see the second review, cases 2 and 4
   * - 7
     - Decks that start with the tied node wherever off-currents leave it need up to a second of priming.
     - serious
     - Whole-circuit decks start in power-down with .ic at the active steady state.
     - supply, wake, triangle and channel decks
   * - 8
     - Nothing defines the sequencer at power-up with pd low.
     - serious
     - pd must be high while VDDL comes up (datasheet interface rule); pd clears the sequencer asynchronously.
     - sequencer testbench, row logic_reset
   * - 9
     - The power-down row does not exclude the reference, and pulling vbn low leaves 20 nA flowing.
     - serious
     - iref is opened in power-down; the bench's reference is a PMOS mirror on its own copy of VBAT.
     - supply bench, powerdown_current
   * - 10
     - A 32 kHz clock with analog edges and seconds of simulated time would take hours of CPU.
     - serious
     - The clock stays digital in d_cosim, decks start primed, triangles are 100 ms apart.
     - CI wall time, recorded in the design notes
   * - 11
     - The phase-margin row measured in the stage-2 network runs at a noise gain of 41, not 21.
     - minor
     - ota_loop uses plain 1 MOhm and 20 MOhm into 50 pF; the stage-1 margin is a row of its own.
     - ota_loop, stage1_loop
   * - 12
     - Noise of a few mVrms at out2 makes the comparator chatter near the threshold.
     - minor
     - detect falls only after cmp has stayed low for 2 ms.
     - sequencer testbench; channel bench
   * - 13
     - ready and detect left the sequencer on one edge; c was read once, asynchronously.
     - minor
     - detect is enabled one cycle after ready; c is read through two flops at each threshold step.
     - wake bench (quiet_until_ready); sequencer testbench
   * - 14
     - OTA1 cannot reach 80 dB into about 1 MOhm, so stage 1 reads about 6% low.
     - minor
     - Gain into the real load is budgeted at 65 dB; the model takes the gain from the OTA bench.
     - ota_loop prints the open-loop gain; model_threshold not yet built

Second review
-------------

A second reading of the plan, with no simulation behind it, gave four cases. Each was then run on the first-cut
circuit at the typical corner.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The one-second refresh leaves VTH at VREST for a few cycles; offset or noise then decides cmp, and detect
       would hold high for 2 ms.
     - serious
     - detect is frozen and cmp ignored from the start of each refresh until eight cycles after the threshold
       steps again.
     - refresh bench (row refresh_quiet: two refreshes with a silent electrode, no detect); sequencer testbench
   * - 2
     - Closing the tie while active shares the arrays' droop difference with VREST, and the channel amplifies a
       VREST step about 900 times.
     - serious
     - Not fixed. Refreshing VTH alone from VBAT was tried and fails, since its level sits 95 mV below VREST. The
       refresh ties VTH to VREST as planned. Each second VREST steps by half the arrays' droop difference.
     - refresh bench (row refresh_rest_shift, 43 uV at tt); ff_hot not yet run; on the open list
   * - 3
     - C1 keeps the old rest through power-down, so a refresh that moves VREST (a changed VBAT, or out2 at a rail
       when pd rises) leaves an error that stage 1 amplifies at ready.
     - serious
     - Not fixed. The OTA tails and pair drains are now clamped in power-down, so that the refresh level no longer
       depends on how long the channel was down; a changed VBAT still moves it.
     - wake bench (wake_time, missed at tt); on the open list
   * - 4
     - VREST is never restored while active, so a heart that needs no pacing loses its rest level in minutes at
       ff_hot.
     - serious
     - Not fixed; needs a slow restore of VREST from VBAT/4 while active.
     - droop bench (rest_droop: 1.66 mV in one second at ff_hot); on the open list
