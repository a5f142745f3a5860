Design review
=============

The plan of invref was reviewed before any circuit was drawn, and again later
from the plan and the specification alone. Each finding below is a failing case
that the reviews worked by hand. The table keeps, for each one, how severe it
is, what we changed, and the test or run that covers it today. Rows marked
*pending* are on the pending list that CI prints (signoff/pending).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The second pole was budgeted as gm6/(2 pi C2). With C1 of about
       0.3 pF against a 0.6 pF Cc, the full expression puts fp2 near 60 MHz,
       below the 80 MHz GBW, and the phase margin near 51 deg at fast_cold
       before extraction.
     - high
     - fp2 from the full expression with C1. Cc 0.8 pF, gm1 400 uS, I7
       200 uA, gm6 near 3 mS, Rz near the top of its window.
     - ``phase_margin`` row at every corner (``signoff run``, loop bench);
       ``tools/sizing.py`` prints the predicted fp2 and phase margin per
       corner beside it.
   * - 2
     - The DC gain came to 54 to 56 dB at slow_hot with M6 at gm/ID 12, M7
       at L = 2 um and the real drain voltages.
     - high
     - M5, M7 and M8 at L = 5 um, M3, M4 and M6 near gm/ID 16, gain budgeted
       device by device at slow_hot.
     - ``dc_gain`` row at every corner; the loop bench prints
       ``gain_low_db`` and ``gain_high_db`` (stretch rows ``gain_low`` and
       ``gain_high``); ``tools/sizing.py`` prints the gain at 0.65, 0.75 and
       0.85 V per corner.
   * - 3
     - At 1.08 V the input ceiling is 0.80 to 0.83 V, and at 105 C M6's
       saturation voltage eats the room above an 0.85 V output.
     - high
     - Three headroom conditions held with 50 mV to spare at the slow
       corners.
     - ``tools/sizing.py`` prints the three margins per corner; loop gain at
       0.65 and 0.85 V and the step rows at every corner; ``step_swing`` row
       (second review, case 4).
   * - 4
     - One unit of M5 is not tail/10 with the first unit sizes (tail/20 or
       tail/4).
     - high
     - One 2 uA unit of w = 2 um, l = 5 um: M8 5 units, M5 30, M7 100, the
       copy 3, and a replica cascode at W1/5.
     - ``tests/test_sizing.py`` checks the unit counts give exactly 1:10;
       ``test_current`` row at every corner.
   * - 5
     - ready_us after a 50 us ramp is negative, and a WHEN measure from the
       end of the ramp finds nothing.
     - high
     - ready_us runs from the end of the ramp to the last exit from
       +-2 mV, zero if already inside; the run lasts 20 us past the ramp, and
       a run that never settles fails.
     - ``startup`` row at both ramps and every corner;
       ``tests/test_measure.py`` holds the known answers (inside before the
       ramp ends, settling after it, never entering, missing and garbled
       waveforms).
   * - 6
     - The decoder has no clock, so static timing finds no constrained path.
     - medium
     - A virtual clock with input and output delays, and a flow script that
       fails where no path is timed.
     - *pending*: the synthesized decoder and its flow are not built yet
       (``flow_setup_slack``, ``flow_hold_slack``).
   * - 7
     - Near 55 deg of phase margin, dropping the mirror pole from the model
       moves the rising settling by 28 %.
     - medium
     - The model carries the mirror pole; the phase margin is held at 60 deg
       or more where it can be.
     - *pending*: the Verilog-A model is not built yet (``model_rise``,
       ``model_fall``).
   * - 8
     - The whole run was estimated at 50 CPU-minutes.
     - low
     - Keep the 50 us start-up the longest transient and aim faults at short
       benches.
     - ``.ci/run`` prints the duration of the run.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The start-up row passes when the bias never starts: VOUT sits still
       inside its own band, and the other benches start from an operating
       point that finds the live state.
     - high
     - The start-up bench compares the end of its ramp run with an operating
       point of the same circuit. The power bench prints its figure only when
       VOUT tracks VIN at the end of its ramp run.
     - Rows ``startup_live_output`` (VOUT within 10 mV of VIN) and
       ``startup_live_current`` (supply current within 10 % of the live
       operating point's) at both ramps and every corner. Run once outside
       CI with the start-up kick of the bias tied off: at slow_cold the loop
       bench still passed from its operating point, while the start-up runs
       failed at both ramps (VOUT still outside its band 1.2 us before the
       end of the run). The supply current stands in for the tail current
       here, because vdd1 is tied to VDD inside the top level.
   * - 2
     - The 5 kOhm source and the gate capacitance of a 2 um input pair add a
       loop pole near 150 MHz, which costs about 20 deg at 65 MHz, and a loop
       bench driven from an ideal source hides it.
     - high
     - The loop bench drives VIN through 5 kOhm. The pair moved to
       L = 1 um, and the sizing script carries the input pole.
     - ``phase_margin`` row at every corner with the 5 kOhm source. Run once
       outside CI with the source shorted: the 5 kOhm source costs 2.3 deg
       at typical, 2.9 deg at fast_cold and 1.8 deg at slow_hot with the
       1 um pair (schematic). The model is not built yet and must carry the
       input pole.
   * - 3
     - No bench runs the top level in test mode, so a swapped enable or a
       swapped vbn and drain at the mux passes every row.
     - high
     - The itest bench also runs the real top level with TEST high, once
       with SEL low and once with SEL high.
     - Rows ``test_current_top`` (copy current of the top level within 1 % of
       the leaf blocks') and ``vbn_readout`` (ATEST within 3 mV of vbn). The
       swapped enables are a planted fault that ``signoff run`` plants and
       must see fail. A swap of drain and vbn at the mux, run once outside CI,
       failed both rows too (+506 % and -377 mV at typical).
   * - 4
     - The settling rows pass when the output settles to the wrong level,
       because the final value is VOUT's own.
     - medium
     - The step bench reports the settled output swing against the 0.2 V
       input step.
     - Row ``step_swing`` (within 2 mV) at every corner;
       ``tests/test_measure.py`` checks the swing on a known short output.
       The present design holds the swing within 0.12 mV at every corner and
       at the crossings (schematic), although its loop gain at 0.85 V is
       only 51.7 dB at slow_hot.

Predictions against simulation
------------------------------

Findings 1 to 3 are covered by the rows of ``signoff run``, and
``make sizing`` prints the hand predictions that they are checked against.
The table sets the two side by side. The predictions come from the gm/ID
tables with the bias scaled as a constant-gm bias would scale it; the
simulations are the loop bench of ``signoff run signoff/invref.toml`` on the
schematic, with the real bias.

.. list-table::
   :header-rows: 1

   * - Quantity
     - typical
     - slow_hot
     - slow_cold
     - fast_cold
   * - fp2, predicted (MHz)
     - 100.9
     - 99.8
     - 93.0
     - 104.4
   * - UGF, predicted / simulated (MHz)
     - 52.7 / 53.4
     - 44.8 / 43.0
     - 45.2 / 45.4
     - 62.5 / 66.1
   * - Phase margin, predicted / simulated (deg)
     - 58.7 / 60.5
     - 64.6 / 66.0
     - 61.8 / 64.3
     - 52.9 / 54.8
   * - Loop gain at 0.65 V, predicted / simulated (dB)
     - 61.1 / 60.6
     - 58.3 / 57.9
     - 60.8 / 60.2
     - 63.2 / 62.6
   * - Loop gain at 0.75 V, predicted / simulated (dB)
     - 60.0 / 59.4
     - 56.4 / 56.0
     - 59.2 / 58.5
     - 62.5 / 61.8
   * - Loop gain at 0.85 V, predicted / simulated (dB)
     - 58.4 / 57.7
     - 52.0 / 51.7
     - 56.5 / 55.7
     - 61.4 / 60.6
   * - Headroom, top / output / bottom (mV, 50 needed at the slow corners)
     - 205 / 222 / 61
     - 66 / 71 / -45
     - 105 / 132 / 68
     - 350 / 367 / 138

Two targets of the plan are missed and stay open. The bottom of the input
range at slow_hot is 45 mV short by the model's VDsat of the current-source
unit, yet the loop gain at 0.65 V holds at 57.9 dB there (doc/notes,
tail headroom). The loop gain at 0.85 V at slow_hot is 51.7 dB against the
55 dB aimed at, while the settled swing and the follower error stay within
a fraction of a millivolt.
