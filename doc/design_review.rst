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

A second reading of the plan, with no simulation behind it, gave four cases. Each was run on the first-cut circuit
at the typical corner, and each is now answered by the hold islands and the refresh under hold.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The once-a-second refresh leaves VTH at VREST for a few cycles; offset or noise then decides cmp, and detect
       would hold high for 2 ms.
     - serious
     - Fixed. Every refresh while active runs under hold, and detect keeps its level from the closing of hold to the
       point where ready would rise.
     - refresh bench (refresh_quiet at every corner); sequencer testbench (detect never moves while t is not the
       threshold code)
   * - 2
     - Closing the tie while active shares the arrays' droop difference with VREST, and the channel amplifies a
       VREST step about 900 times.
     - serious
     - Fixed. The tie never closes while the amplifier is live; VREST is rebuilt under hold.
     - refresh bench (rest_step: VREST steps while live, at every corner)
   * - 3
     - C1 keeps the old rest through power-down, so a refresh that moves VREST (a changed VBAT, or out2 at a rail
       when pd rises) leaves an error that stage 1 amplifies at ready.
     - serious
     - Fixed. Each OTA recharges its own island, C1 or C3 included, as a boosted and then a normal follower before
       hold opens.
     - wake bench (wake_time, wake_mismatch, wake_battery_step, wake_out2_high, wake_out1_low, wake_out1_high)
   * - 4
     - VREST is never restored while active, so a heart that needs no pacing loses its rest level in minutes at
       ff_hot.
     - serious
     - Fixed. A refresh under hold runs 62.5 ms after each detect falls and at least every 2 s; the join switch,
       which put a drain on VREST, is gone and both plates carry a leakage-balance junction.
     - refresh bench (refresh_cases); droop bench (rest_droop, threshold_droop); sequencer testbench (both triggers)

Revision 2
----------

The plan was revised after the first cut, and the revision was read against the specification with the first
cut's figures. Each line below is one finding of that round with the test or run that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 48

   * - #
     - Failing case
     - Severity
     - Covered by
   * - 15
     - C1 kept the old rest through power-down, which left out1 8 mV from rest at ready.
     - serious
     - wake bench at every corner (wake_time) and under mismatch (wake_mismatch)
   * - 16
     - Both OTAs followed on one hold node and fought with their offset difference.
     - serious
     - one island for each OTA in the reset block; wake_mismatch
   * - 17
     - The active refresh released detect against a zero threshold.
     - serious
     - refresh bench (refresh_quiet); sequencer testbench, detect against the threshold plates
   * - 18
     - A 10 mV VBAT change between refreshes left out2 67 mV from rest at ready.
     - serious
     - wake bench, case 1 (wake_battery_step) at every corner
   * - 19
     - out1 at a rail when pd rises stores up to 0.8 V on C3.
     - serious
     - wake bench, cases 3 and 4 (wake_out1_low, wake_out1_high); out2 at the high rail in case 2 (wake_out2_high)
   * - 20
     - Interference that holds detect high stopped every refresh.
     - serious
     - refresh bench, forced refresh under a 400 Hz interference (refresh_cases); sequencer testbench with cmp stuck
       high
   * - 21
     - At the first power-up C1 is empty and a false detect follows ready.
     - serious
     - first-power-up deck (make first-power-up, outside CI); the datasheet's interface rule, detect ignored for
       500 ms after the first release of pd
   * - 22
     - The droop budgets were below the first cut's figures at ff_hot.
     - minor
     - droop bench (rest_droop, threshold_droop), limits kept
   * - 23
     - Code c could be captured half-changed and held for 2 s.
     - minor
     - sequencer testbench, code glitches at nine phases around each threshold step
   * - 24
     - Whole-circuit decks reached their operating point only through the transient fallback.
     - minor
     - every whole-circuit deck starts as a power-up with pd high and solves no operating point (design notes,
       Revision 2); the run logs of the final CI run hold no stepping or fallback message

Revision 3
----------

Whole-circuit runs with large signals after the first complete build, and a reading of the benches and the sign-off
report, gave the findings below. The plan was revised (a rest plate for each stage, the rest at level 8, a clamp on
stage 2). Figures come from the CI command on commit 6b63062 unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 48

   * - #
     - Failing case
     - Severity
     - Covered by
   * - 25
     - Both stages rested on one plate, so a railed stage 2 kicked the plate and stage 1 amplified the kick back
       into it; code 15 tripped at 0.70 of the model at ss_cold.
     - serious
     - a rest plate for each stage; sine_codes brackets at codes 0, 7, 12 and 15 at every corner (sine_brackets):
       no failed bracket at any corner; the transistors' threshold from out2's swing lies within 4% of the model's at code 0 and within 0.6% at codes 7, 12 and 15
   * - 26
     - The rest sat at 0.29 VBAT, since the input pairs' gate charge shares the plate.
     - serious
     - rest_level bench, rows rest1_level and rest2_level at every corner: vrest1 0.2508 to 0.2540 VBAT, vrest2 0.2511 to 0.2546 VBAT
   * - 27
     - With the split alone, a sine at the top codes clips out2 at VSS, OTA 2 leaves its loop and the waveform moves
       down, so the top codes trip late.
     - serious
     - the clamp block; clamp_check (clamp_leakage, clamp_out2_low, clamp_in2_departure, clamp_bias,
       stage2_pm_rest, stage2_pm_clamped), stage2_sine (clamp_peak) and model_threshold with the clamped model:
       leakage at rest 0.86 pA at worst (ff_hot), out2 lowest 44 to 77 mV, in2 within 3.8 mV of vrest2, positive peak 0.997 to 0.998 of linear, stage-2 margin 58.8 deg at rest and 24.0 deg at worst while clamping; model_threshold_nominal 0.098 to 0.107 and model_threshold 0.322 at worst
   * - 28
     - The end of the boost coupled onto vrest2 after the tie had opened.
     - minor
     - the sequencer testbench checks at every tie opening that boost fell at an earlier edge (logic_bench, 0
       failures); seq_check in ngspice (seq_boost_before_tie, 2 cycles at every corner)
   * - 29
     - The recharge path sized for C1 left OTA 2's follower on island 2 with 18 to 24 deg at normal bias.
     - minor
     - island 2's own 95 kOhm path, bypassed while boosted; follower2_pm_boost and follower2_pm at every corner:
       57.5 to 61.1 deg boosted, 56.9 to 58.5 deg at normal bias
   * - 30
     - The boost's charge was under-budgeted (4.4 nC plus up to 1.2 nC onto an island for each refresh).
     - minor
     - budget corrected in the datasheet; active_current: 300.8 nA at tt over 110 ms with two refreshes
   * - 31
     - bias_check, ls_check and seq_check had no row, so CI never ran them.
     - minor
     - rows bias_*, ls_*, seq_* at every corner; the sign-off report lists no bench as not run
   * - 32
     - The comparator benches drove its input from an ideal source, and three decks took the kit's cells by an
       absolute path.
     - minor
     - cmp_offset and cmp_delay drive the comparator through OTA 2 in its stage-2 loop with 50 pF; every deck takes
       the kit's cells from signoff under PDK_ROOT (comparator_offset -10.85 to 9.23 mV at worst, three sigma of 30 samples at levels 9, 16 and 24)
   * - 33
     - CI took 28 min 19 s against its aim of 30, and revision 3 needed room under 20.
     - minor
     - faults aimed at short rows, shorter wake cases, staircase and bursts; the sine bursts run one after another on the
       one core that signoff gives their command, the longest benches' rows come first, and decks with XSPICE devices
       keep ngspice's truncation-error factor of 7. .ci/run on a clean clone of commit 6b63062 took 15 min 57 s
       (README, Results); the longest deck is the refresh bench, 416 to 431 s at each corner

Threshold path drawn
--------------------

The fourth round read the plan's Layout section and the locked rows of the comparator, the DAC and the clamp
against the specification, the netlists and the sign-off tool's rules. The comparator, the DAC and the clamp are now
drawn. Figures come from the CI command on commit f1d0a27 unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 48

   * - #
     - Failing case
     - Severity
     - Covered by
   * - 34
     - A top-plate parasitic of the 6% once budgeted (about 1.9 pF) would put VTH at code 15 and ss_cold 0.86 of a
       level low, beyond the DAC's half-level row.
     - serious
     - the DAC's levels row at codes 0 to 15 and every corner on the extracted DAC: at most 0.159 LSB (ff_hot); the
       load on VTH outside its own units is about 49 fF, so the always-on unit keeps its size and no trim was
       re-centred; rest1_level and rest2_level in the channel (Results)
   * - 35
     - A drawn comparator with a finger out of its centroid gives the same offset figure, since the kit's mismatch
       has no gradient or well-proximity term, and 30 samples know a sigma to about 25%.
     - serious
     - each pair drawn as 4 + 4 fingers ABBA | BAAB from one list mirrored about the row's centre, with dummies at
       both ends and the same lines over both halves (the layout picture in the datasheet was opened and read); the
       offset row on the extracted comparator at levels 9, 16 and 24 and every corner, worst -13.88 mV at 3 sigma of 30
       samples (ff_hot, level 9); `make offset-samples` on commit ee16bac, 300 samples at ss_cold and level 24: -9.92 to 9.60 mV
   * - 36
     - The clamp's planned row, the margin at rest, could not fail; its own risk is the conducting state.
     - serious
     - stage2_clamped_margin in signoff/clamp.toml on the drawn clamp: 25.91, 35.66 and 23.95 deg at tt, ss_cold and
       ff_hot; four attempts at more were made and none kept (design notes)
   * - 37
     - The DAC's 16 codes in one deck would run serially, and the comparator's configuration repeats the channel's
       270 offset runs.
     - minor
     - each code is its own run (code under at); the repeated offset runs took 45 s in the comparator's sign-off, and
       the whole CI command 17 min 46 s (README, Results)
   * - 38
     - Three ringed arrays of 1 pF units fill most of the DAC's first area budget.
     - minor
     - neighbouring arrays share a dummy column; the DAC is 99640 um2 from LVS against 0.15 mm2, with the pitch at
       23.74 by 23.95 um, which Magic's capm rules forced above the planned 23 um
