Design review
=============

The plan of invref was reviewed before any circuit was drawn, and again later
from the plan and the specification alone. The first whole circuit, the change
to its test path, the power-down mode before and after it was built, the
signed-off macro and the output cascode were reviewed after that. Each finding
below is a failing case that the reviews worked by hand. The table keeps, for
each one, how severe it is, what we changed, and the test or run that covers
it today. Rows marked *pending* are on the pending list that CI prints
(signoff/pending).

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
     - ``flow_setup_slack`` (5.30 ns, slow corner) and ``flow_hold_slack``
       (0.70 ns, fast corner) of ``signoff run signoff/invref.toml``, with all
       32 TEST/SEL-to-enable checks timed; flow/run.sh fails on an untimed
       path or an infinite slack, and its tests hold an unconstrained
       report.
   * - 7
     - Near 55 deg of phase margin, dropping the mirror pole from the model
       moves the rising settling by 28 %.
     - medium
     - The model carries the mirror pole; the phase margin is held at 60 deg
       or more where it can be.
     - ``model_rise`` and ``model_fall`` at every corner (+3.4 to +6.6 % and
       +0.2 to +0.8 %, ``signoff run signoff/invref.toml``). A model with a
       linear mirror missed the rise by -20 to -23 % at the slow corners, so
       M3 follows an EKV law in the model (doc/notes, rising edge too fast
       at the slow corners).
   * - 8
     - The whole run was estimated at 50 CPU-minutes.
     - low
     - Keep the 50 us start-up the longest transient and aim faults at short
       benches.
     - ``.ci/run`` prints the duration of the run. With the model, the
       logic and the flow, ``signoff run signoff/invref.toml`` took 6 min 40 s
       on 8 cores (31 CPU-minutes).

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

Review of the first circuit
---------------------------

The first whole circuit was reviewed from its netlists, benches and
waveforms, with single-corner schematic runs on the project's benches and on
added test-mode, charge-kick and parasitic cases.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 9
     - TEST rising with SEL high while the buffer drives its load: a 10 MOhm
       meter with 10 pF on ATEST shares charge with vbn (about 10 pF of M5,
       M7 and M8 gates). vbn dips 184 mV and VOUT jumps +68 mV at typical,
       +256 mV at slow_cold with 100 pF. A tester still forcing 0.6 V when
       SEL rises drives vbn up 127 mV and the supply to 840 uA.
     - high
     - ATEST reads a replica of vbn, one more leg of the bias mirror into
       two units of the current-source array at the density of M8. The
       change was reviewed once more from the plan and the circuit
       (next section), and the gates of the copy and its cascode got filters
       against a kick that the new bench found with SEL low.
     - Rows ``testmode_vout_sel_low``, ``testmode_vout_sel_high`` and
       ``testmode_vout_sel_rise`` (VOUT within 2 mV through entry and exit
       with a 10 pF or 100 pF meter or ATEST forced, and as SEL rises under
       the tester) at every corner, testmode bench. Row ``vbn_readout``
       reads ATEST against vbn through the replica.
   * - 10
     - DC loop gain at 1.08 V, 105 C with low passives, a crossing not run
       before: 55.0 to 55.1 dB at 0.75 V and 50.2 to 50.6 dB at 0.85 V.
     - high
     - M6 wider and shorter (576/0.3 um), so its lower VSG lifts x1 and M2
       gains VDS, the pair and the bias reference wider at the same length,
       Cc 0.77 pF. Longer devices cost more phase margin than they gave
       in gain (doc/notes, gain with low passives).
     - ``make crossings`` runs the three cases (hot_low_tt_bcs,
       hot_low_ss_bcs, hot_low_ff_bcs); ``dc_gain`` row at every corner;
       ``gain_low`` is now a binding row of our own. ``gain_high`` stays a
       stretch row and is listed.
   * - 11
     - Estimated layout parasitics against the thinnest margins bring the
       slow_hot UGF to 41.4 MHz and the fast_cold phase margin to 53.3 deg.
       The x1-to-out coupling adds straight to Cc.
     - medium
     - Re-centred before drawing (part of the fix of finding 10, with Cc at
       0.77 pF). The floorplan keeps x1 away from out and the top plate of
       Cc.
     - ``ugf`` and ``phase_margin`` rows at every corner on the extracted
       core (signoff/invref.toml), and the ``phase_margin`` row of the
       core's own configuration (signoff/invref_ota.toml).
   * - 12
     - The start-up bench measured at a fixed stop time and errored out for
       ramps other than 100 ns and 50 us.
     - low
     - The bench measures over the last microsecond of its own run.
     - ``make ramps`` runs 1, 5 and 20 us ramps at the four corners.

Review of the test-path change
------------------------------

The replica readout and the gate filters of the copy (finding 9) were read
once more from the specification, the changed plan and the circuits alone,
and worked through test-mode sequences, meter and tester cases, corners and
crossings in schematic simulation. VOUT stayed within 0.05 mV of rest in
every sequence run (TEST entry and exit in both SEL settings, SEL changing
either way under TEST, a tester at 0 V, 0.6 V or VDD, a tester starting at
0 V), the copy settled to 1 % within 0.6 us of entry, and the bias started
within 2.8 us at both ramps. Three findings remain.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 13
     - With a 10 MOhm meter of 100 pF that starts at 0 V, only the replica
       leg (4 uA at typical, 2.7 uA at slow_cold) recharges ATEST, so the
       readout is within 3 mV of vbn only 18 to 24 us after TEST rises
       (1.6 to 2.4 us with 10 pF). A reading taken a few microseconds after
       entry is hundreds of millivolts off.
     - medium
     - No circuit change, since a stronger replica leg costs power that the
       power row and its spread under mismatch cannot spare. The datasheet
       gives the tester a dwell of 30 us with a 100 pF meter and
       3 us with 10 pF.
     - Datasheet, test modes. The testmode bench prints ``readout_us``
       (ATEST within 2 mV of its final value, 10 pF meter) at every corner.
   * - 14
     - Mismatch of the replica (two units) against M8 (five units) spreads
       ATEST - vbn with a sigma of 1.1 mV about a mean of -0.84 mV at
       typical, so about 2 % of parts fall outside 3 mV.
     - low
     - The ``vbn_readout`` row holds the nominal circuit, as the other
       corner rows do, and the datasheet gives the spread.
     - ``make mismatch`` (30 samples at typical, itest bench).
   * - 15
     - The gate filters of the copy recover with a time constant of 150 to
       210 ns, not the 90 ns that the first comment gave, because the MOS
       capacitor is nearer 1.5 pF than 0.9 pF.
     - low
     - Comment and note corrected. The copy still settles to 1 % within
       0.6 us.
     - Documentation only.

Review findings on the model, the logic and the figure of merit
---------------------------------------------------------------

The review of the first circuit also set three conditions for the model and
the datasheet, which are kept here with the runs that meet them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 16
     - On 100 fC kicks every 25 ns the transistors peaked at 28 to 30 mV,
       recovered within 0.1 mV in 15 to 18.5 ns and left 8 uV or less at the
       next sample. A model that misses these by more than 15 % (peak,
       recovery) or 2 uV (residual) can't stand in for the transistors in
       long sequences.
     - medium
     - The model carries the slew limits of I5 and I7, the mirror pole with
       an EKV law for M3 and an EKV law for M6, with parameters from block
       runs of the extracted core.
     - ``make -j2 kickback``: 20 kicks on the transistors beside the model at
       typical and slow_hot, three input levels. Peaks agree within 2.7 %,
       recovery within 3.2 % and residuals within 1.3 uV (datasheet,
       Kickback). 4000-kick sequences on the model at the four corners are
       recorded, not gated.
   * - 17
     - The test-mode rows ran on a hand-written decoder, so the routed
       decoder's own delays and port buffers were never seen by the mux and
       VOUT.
     - low
     - circuits/invref_tctl.spice is generated from the flow's final netlist,
       and the sign-off checks that the committed file equals the one just
       built.
     - ``testmode_vout_sel_low``, ``testmode_vout_sel_high`` and
       ``testmode_vout_sel_rise`` at every corner of ``signoff run
       signoff/invref.toml`` (38 uV at most), the ``rebuilt`` check, and the
       test-mode crossings on the routed decoder (44 uV at most).
   * - 18
     - The datasheet gave no figure of merit, so a user could not set invref
       against other buffers. The chapter's OTA on the same benches had a
       UGF·CL/P 1.2 to 1.4 times that of the first circuit.
     - low
     - The power bench runs at every corner (stretch row ``power_corners``)
       and the datasheet table gives UGF·CL/P beside it.
     - ``signoff run signoff/invref.toml``: 305, 243, 433 and 376
       MHz·pF/mW at typical, slow_hot, slow_cold and fast_cold (datasheet,
       Results).

Review of the plan's power-down mode
------------------------------------

A review of the plan's power-down mode and macro worked these cases with
minimum switches added to copies of the schematics and a leakage run at ff,
1.32 V and 105 C. The project's numbering follows that review's.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 22
     - Current-source matching as drawn: M8 was a 5-unit block at one end
       of its row, its centroid 15 um from M5's and 23 um from M7's, and the
       array had no dummy row at top or bottom.
     - medium
     - M8 in the middle row with its row filled by dummy units, M7 split
       into halves above and below, M5's rows next to M8, and a dummy row at
       each end. The centroids now lie 3.2 um (M7) and 3.5 um (M5) from
       M8's. The copy's and replica's units are drawn with the macro.
     - Core LVS of ``signoff run signoff/invref_ota.toml``, and every row of
       ``signoff run signoff/invref.toml`` on the redrawn core. The copy's
       three units and the replica's two are drawn as the core's 2 um by
       5 um unit with end dummies in their own blocks, checked by the LVS of
       ``signoff run signoff/invref_itest.toml`` and ``invref_bias.toml``,
       with the copy and ``vbn_readout`` rows on the extracted blocks. In the
       macro (layout/invref.tcl) the copy's units sit 7 um left of the
       array, level with M8's row between two M5 rows, and the replica diode
       24 um right of it, level with the top M5 row. The LVS of the whole
       macro in ``signoff run signoff/invref_macro.toml`` holds them there.
   * - 30
     - Putting the copy's and replica's units inside the core's array would
       break three LVS comparisons (the core would hold 140 units against
       135), and vbn could not stay inside the array, since it must reach the
       bias and the copy's filter.
     - medium
     - The units stay in the bias and the copy, drawn as the core's unit
       with end dummies. vbn runs from the bias to the array and the copy at
       the top level.
     - The LVS of each block's own sign-off (``signoff run
       signoff/invref_bias.toml``, ``invref_itest.toml``, ``invref_tmux.toml``,
       each SIGNOFF PASS); the copy row on each extracted block. vbn runs
       from the bias to the array and on to the copy in the macro, whose LVS
       (``signoff run signoff/invref_macro.toml``) checks it, and whose
       planted fault (a missing via on that route) fails the LVS.
   * - 32
     - The stock power grid always draws a TopMetal1/TopMetal2 ring with
       stripes 75.6 um apart, so a die sized for ten cells gets no stripe and
       no power pin.
     - medium
     - flow/pdn.tcl, given to the flow through PDN_TCL: Metal1 rails and one
       Metal2 strap of each supply from edge to edge as the power pins.
     - The flow rows on the 19.2 by 22.68 um die (finding 26).
   * - 28
     - Wake-up from EN with VDD up took 2.3 us at typical and about 4 us at
       slow_cold, because the start-up kick fed vn and limited itself.
     - high
     - The kick pulls vp to vss, so only the mirror current raises vn, and
       xm7 releases x near a quarter of the live current (doc/notes,
       start-up kick on wake).
     - ``wake`` row at every corner from three starting levels (0.14 to
       0.39 us), the wake bench in ``make crossings``.
   * - 31
     - With EN low an unloaded VOUT drifts to VSS when hot, and on wake M7
       turns on with vbn before x1 leaves VDD, so a held 0.75 V sags.
     - medium
     - No circuit change. A resistor on M7's gate cut the dip at slow_cold
       from 413 to 134 mV at best and slowed the wake, and the floor is the
       step of x1 coupled through Cc (doc/notes, VOUT dip on wake). The
       datasheet gives the dip and the drift.
     - ``wake`` row from a held 0.75 V, the ``wake_dip_mv`` figure that the
       wake bench prints, and ``standby_corners`` at every corner.

Review of the power-down change
-------------------------------

One fresh review read only the specification, the plan and the changed
circuits before the core was redrawn, and ran its own decks on the
schematics at the four corners and two of its own (ff, 1.32 V, 105 C with the
low passives, and tt, 1.08 V, -40 C). It found no row that fails.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 33
     - A reference held at 0.75 V sags to 0.337 V on wake at slow_cold
       (0.38 to 0.46 V at the other corners), and a start from VDD
       undershoots to 0.47 V. The wake row still holds (0.14 to 0.38 us).
     - medium
     - As finding 31. The review's own trial of an rhigh on M7's gate gave
       a dip of 122 to 126 mV, with VOUT from 0 V dipping to -70 mV or an
       overshoot to 0.93 V and a 0.68 us wake.
     - As finding 31.
   * - 34
     - The start-up pull-up xm6 had its 7.5 um2 gate on pd, which drove the
       few fF of node x to -0.62 V on EN rising and VDD + 0.27 V on EN
       falling at slow_cold, forward-biasing the n+ drains on x and turning
       the kick hard on for about 0.5 ns.
     - low
     - xm6's gate stays on vss and a 0.3 um PMOS on pd cuts it from x, and
       x's pull-down is the smallest device. x now stays within -0.05 V and
       VDD at the four corners (schematic runs of the wake bench).
     - ``wake`` and ``startup`` rows; the planted fault
       ``tests/faults/startup_running.patch`` (the start-up's two switches
       gated by en_v in place of pd, in the schematic and the drawn bias
       alike, caught by ``standby_current`` at 775 uA on the extracted
       blocks).
   * - 35
     - The replica leg's drain floats 0.07 to 0.25 V above VDD (ff at 105 C
       and slow_cold) after EN falls with TEST and SEL high, and
       on re-entry its charge lifts vrep to 0.37 V before the bias starts.
     - low
     - None. The drain diode passes no current to speak of at 0.25 V,
       and the readout settles from there within its dwell time. The case
       was run with the first, PMOS switch of the leg; the NMOS switch that
       replaced it (finding 37) was not run in this case.
     - ``readout_us`` of the testmode bench (1.6 to 2.4 us with 10 pF).
   * - 36
     - At ff, 1.32 V, 105 C a 0.75 V held on the ADC's 2 pF falls to 0.56 V
       after 1 us with EN low and rests at 34 mV, because M7 leaks 1.34 uA
       against 0.55 uA for M6. The supply current with EN low is 1.23 uA
       there, and no signed-off corner is fast and hot.
     - low
     - No circuit change. The datasheet says how long a held reference
       lasts when hot, and the crossings gain ff, 1.32 V, 105 C.
     - ``make -k -j3 crossings`` (corner fast_high_hot, wake bench).

   * - 37
     - Found while re-running the mismatch record after the review: the
       replica leg's first switch, a PMOS with its gate at VSS, passed the
       leg's current only near its threshold, since vrep sits near 0.4 V.
       It took 0.2 V or more from xm9's VDS and moved the readout's mean to
       -1.49 mV at typical (30 samples, sigma 1.18 mV, lowest -3.63 mV).
     - low
     - An NMOS switch with its gate on en_v, so the bias takes en_v as well.
       The readout is -0.87 mV at typical (schematic), against -1.27 mV with
       the PMOS.
     - ``vbn_readout`` row at every corner; ``make mismatch``.

Checked and sound by the same review: every enable off with EN low (en_i
and en_v within 9 uV of VSS), EN toggling with TEST high in both SEL
settings with a 10 or 100 pF meter or the tester forcing ATEST (VOUT stays
within the rails, the readout back within 3 mV of vbn in 2.4 us with 10 pF
and 24.9 us with 100 pF), EN low under a tester at 0.6 V (24 nA from the
tester at ff, 105 C, no node off its power-down level), supply ramps with EN
tied to VDD and EN rising before, during or after the ramp (ready within
0.37 us), a 1 us EN edge (each decoder output crosses once), EN-low pulses of
20 ns to 1 us (recovery within 0.28 us), and SEL glitches (both gates overlap
for at most 6 ps, VOUT moves 0.63 mV at most).

Review of the power-down mode as built
--------------------------------------

One fresh review read the specification, the plan and the landed circuits,
and ran its own decks on the schematics at the four corners and at ff,
1.32 V, 105 C. No binding row or datasheet figure of the power-down mode
failed.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 38
     - With EN low and TEST, SEL at VDD/2 through 10 kOhm the macro drew
       28.1 uA at typical, and with EN at VDD/2 14.1 uA, half on. The
       datasheet said the enables are off "whatever TEST and SEL are", and
       its reset test listed "open", which reads as leave-open.
     - medium
     - The pin table states EN, TEST and SEL as CMOS inputs driven to a
       rail, with the current of a mid-rail input beside it. The reset test
       names X and Z as simulation levels only.
     - The pins bench (benches/pins.sp), printed rows ``midrail_test_sel``
       (28 uA at typical, up to 68 uA at fast_cold) and ``midrail_enable`` (14 to 34 uA) of ``signoff run
       signoff/invref.toml``; the datasheet's pin table.
   * - 39
     - A supply ramp in 1 us with EN tied low left 0.34 to 0.40 V on VOUT,
       where the mode table said open.
     - low
     - The mode table says VOUT is open once VDD is up, holding what the
       ramp left.
     - Wording, against the review's ramp runs.
   * - 40
     - EN falling with TEST and SEL high left the replica leg's drain rep
       floating at 1.328 V with VDD at 1.08 V (slow_cold) and 1.517 V with
       1.32 V (fast_cold) for the whole power-down.
     - low
     - A minimum PMOS from VDD to rep with its gate on en_v holds rep at VDD
       whenever the leg is off (doc/notes, replica drain above VDD in
       power-down). The readout's dwell is unchanged, 1.6 to 2.4 us with a
       10 pF meter.
     - Row ``rep_power_down`` of the pins bench, at most VDD + 50 mV at every
       corner (14.5 to 19.2 mV on the extracted blocks, against 107 to
       247 mV without the PMOS on the schematics); ``readout_us`` of the testmode bench.
   * - 41
     - The README's table headed "worst over the four corners" gave the
       typical supply current with EN low, 0.032 uA, where the signed-off
       worst was 0.17 uA (slow_hot) and ff, 105 C gave 1.2 to 1.42 uA.
     - low
     - The README gives the worst signed-off figure and the fast and hot
       crossings beside the typical target.
     - Reading the README against ``signoff run signoff/invref.toml``
       (0.028 uA at typical, 0.14 uA at worst, slow_hot) and ``make crossings``.

Review of the signed-off macro
------------------------------

The signed-off macro was reviewed for its margin over the whole input range
and load, and for what its users need beyond the rows. Finding 27, the
assembly of the macro from its drawn blocks, is covered by the macro's own
configuration.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 19
     - The DC loop gain was judged at 0.75 V only. At slow_hot it was 58.5 /
       56.8 / 53.3 dB at 0.65 / 0.75 / 0.85 V, and 52.1 dB at 0.85 V at
       1.08 V, 105 C, ff with the low passives.
     - high
     - An NMOS cascode on M7 with its gate from a new bias branch (Review of
       the output cascode, below). The extracted core gives 55.70 dB at
       0.85 V at slow_hot. The hot low-supply crossings stay at 54.3 dB
       (schematic) and are listed.
     - ``gain_low`` and ``gain_high`` rows at every corner, both binding;
       ``make crossings`` with the gain at 0.85 V in its table;
       ``gain_high_crossings`` on the pending list.
   * - 20
     - Supply rejection falls to 3 dB at 40 MHz, so ripple at the ADC's
       sampling frequency reaches VOUT almost whole.
     - medium
     - None in the circuit, as expected of a PMOS driver with Miller
       compensation. The datasheet gives the curve and the ripple at VOUT
       for 10 mV on VDD (7.0 mV at 40 MHz, typical; 8.2 mV at slow_hot).
     - ``make curves`` (benches/psrr_curve.sp, 1 kHz to 100 MHz, typical and
       slow_hot, extracted core); Supply rejection in the datasheet.
   * - 21
     - The phase margin at fast_cold falls below 50 deg near 3 pF, while the
       ADC's pin, its route and the VFB line add to the 2 pF.
     - medium
     - The datasheet states the largest load that keeps 50 deg: 2.91 pF at
       fast_cold and 4.19 pF at typical (extracted core).
     - ``make curves`` (benches/load_margin.sp, 1.5 to 6 pF, typical and
       fast_cold), with tools/curves.py finding the 50 deg load and its
       tests in tests/test_curves.py.
   * - 23
     - The model's kickback sequences at 0.65 and 0.85 V used parameters
       extracted at 0.75 V, and their residuals differed from the
       transistors' by 40 to 50 % of their size.
     - low
     - The parameter bench runs at each level, and each sequence takes the
       parameters of its own level. The record gives each residual's
       agreement in microvolts and relative to its size. At slow_hot the
       model's residual now comes within 9 % of the transistors', but at
       typical it stays 43 to 69 % smaller (at most 1.94 uV at 100 fC), and
       one case (0.85 V, 10 fC) misses the 15 % agreement in recovery.
     - ``make -j2 kickback`` record (Kickback in the datasheet);
       ``kickback_agreement`` on the pending list.
   * - 24
     - The mean offset (VOUT against VIN at rest) was printed nowhere.
     - low
     - ``make results`` puts the mean of the offset row's 30 samples beside
       its sigma, and the datasheet gives both.
     - Results and Input offset in the datasheet, from the samples of
       ``signoff run signoff/invref.toml``.
   * - 25
     - ``make typical`` took 6.5 minutes on a fresh clone, 259 s of it the
       test-mode bench (seven whole buffers in one 11 us transient).
     - low
     - The test-mode bench runs one scenario a run, seven runs side by side
       of 8 us (3 us for SEL rising) with steps of up to 2 ns, the model
       bench runs its transistor step beside its block runs, and ``make
       typical`` runs every bench at once on the machine's cores. Once
       every block was simulated as its extraction it took 3 min 15 s, so
       each bench's largest time step now follows what it measures and the
       model bench runs its core deck in four parts side by side (doc/notes,
       Time budget of make typical). A fresh clone's ``make typical`` takes
       1 min 27 s on 8 cores (commit 1661344).
     - The README gives the time of a fresh clone's ``make typical`` and the
       commit it was taken on.
   * - 26
     - The decoder's routed die was 140 by 140 um (19600 um2) for ten cells,
       3.4 times the core, because of the stock grid's TopMetal ring.
     - medium
     - A die of 19.2 by 22.68 um (435 um2) with four rows for its fifteen
       cells, and a grid script of our own (Metal1 rails, one Metal2 strap of
       each supply as its pins, no ring). The pins are placed clear of the
       straps, and flow/report.tcl fails a run where one is not.
     - The flow rows ``flow_violations``, ``flow_setup_slack`` and
       ``flow_hold_slack`` of ``signoff run signoff/invref.toml``
       (0 violations, setup slack 5.28 ns, hold slack 0.67 ns); the decoder's area in the datasheet.
   * - 27
     - Only the core was drawn. The bias, copy, mux and the top-level routes
       were schematics with estimated wire loads, and there was no macro GDS
       or LEF for integration.
     - medium
     - Every block drawn and signed off alone, then layout/invref.tcl places
       the five and wires them with straight metal. ``make macro`` writes the
       GDS and the LEF, and views/invref.v is the black-box Verilog view.
       The top level's route loads take the extracted figures where the
       estimates were more than half off (doc/notes, Route loads of the
       extracted macro).
     - ``signoff run signoff/invref_macro.toml``: DRC zero, LVS match of the
       whole macro with the decoder's standard cells, the LEF check, and the
       ``ugf`` row at every corner on the extracted macro (44.2 MHz at
       slow_hot, 67.8 MHz at fast_cold); the
       planted via fault on vbn fails the LVS. tests/test_macro_views.py
       reads the Verilog view with Yosys and Icarus and checks its pins
       against the LEF and circuits/invref.spice.
   * - 29
     - gain_high at 55 dB failed with no way named to reach it.
     - high
     - Three attempts recorded with their fast_cold phase margin and power
       (doc/notes, loop gain at 0.85 V and the output cascode); the cascode
       was taken.
     - ``gain_high`` row; the note's attempts table.
   * - 50
     - At ss, 1.32 V, -40 C with the high passives the start-up node x stays
       high, so xm8 keeps drawing from vp.
     - low
     - None. Stated in the datasheet (Known limitations).
     - None. No bench reads x.

Review of the output cascode
----------------------------

One fresh review read only the specification, the plan, the change to the
plan and the changed circuits, and ran its own decks on the schematics at the
four corners and at crossings set with the supply and temperature. It found
no binding row that fails. The figures below are the review's, from the
schematics.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 42
     - With VOUT held at 0.75 V, EN falling pulled vcn down in 1.3 to 2.7 ns,
       while x1 took 12 to 27 ns to turn M6 off. The cascode cut the sink
       off first and VOUT rose to 0.90 to 0.95 V (0.75 to 0.81 V before the
       cascode).
     - high
     - vcn has no power-down switch. It decays through its two diodes once
       the mirror is off, so the cascode stays on while M7 turns off with
       vbn. VOUT now moves down by 50 to 67 mV (``signoff run
       signoff/invref.toml``, extracted core, four corners).
     - ``power_down_move`` row (largest move of VOUT in the microsecond
       after EN falls, printed) at every corner, wake bench.
   * - 43
     - In the same event sink fell to -127 mV at slow_cold and vcn to
       -67 mV at fast_cold, below VSS.
     - medium
     - As finding 42. sink and vcn now stay at 0.17 V or above in the
       microsecond after EN falls (same run).
     - ``power_down_inner`` row (lowest of sink and vcn after EN falls,
       printed), wake bench.
   * - 44
     - The phase margin at fast_cold fell from 55.9 to 54.7 deg at 2 pF, and
       the largest load for 50 deg from about 3.0 to 2.8 pF.
     - medium
     - None beyond Cc at 0.80 pF. The extracted core gives 55.1 deg at 2 pF
       and 2.91 pF for 50 deg.
     - ``phase_margin`` row; ``make curves``.
   * - 45
     - The cascode's gate diode ran at 0.95 uA/um against the cascode's
       3.3 uA/um, so sink sat 34 to 76 mV below vbn, and M7 kept only 40 mV
       above saturation at ff, 1.08 V, 105 C with the output at 0.65 V.
     - medium
     - The diode went from 2 um to 1.2 um, which splits the room between
       M7 and the cascode. Over the four corners and nine crossings M7 keeps
       63 mV or more and the cascode 54 mV or more (schematic).
     - ``headroom_sink`` and ``headroom_cascode`` rows at every corner;
       headroom bench in ``make crossings``.
   * - 46
     - The loop gain at 0.85 V at the hot low-supply crossings is 54.3 dB,
       limited by M6 at 72 mV above saturation.
     - low
     - None; listed (finding 19).
     - ``make crossings``; ``gain_high_crossings`` on the pending list.
   * - 47
     - M7 lost its channel-length current (224 to 201 uA) and Cc grew, so
       the falling step slews about 12 % slower (typical 13.3 to 13.7 ns).
     - low
     - None; the settling rows hold.
     - ``settle_fall`` rows.
   * - 48
     - Each 0.2 V step kicks vcn by 34 to 41 mV, back within 1 mV in 35 to
       50 ns. No effect on settling or on the output noise at 1 MHz was seen.
     - low
     - None.
     - ``settle_rise`` and ``settle_fall`` rows.
   * - 49
     - The mean offset rose by 0.17 to 0.32 mV, to 3.27 mV at slow_hot and
       0.85 V.
     - low
     - None; the mean is now printed (finding 24).
     - Input offset in the datasheet.

Checked and sound by the same review: vcn comes up before vbn on wake at
every corner, the wake time and the dip of a held reference are as before,
start-up after a supply ramp takes 0.17 to 0.40 us, and the supply current
with EN low is unchanged or lower. The review did not run the test-mode,
copy, model, kickback, logic or flow benches, nor any extracted layout.

Predictions against simulation
------------------------------

Findings 1 to 3 are covered by the rows of ``signoff run``, and
``make sizing`` prints the hand predictions that they are checked against.
The table sets the two side by side. The predictions come from the gm/ID
tables with the bias scaled as a constant-gm bias would scale it; the
simulations are the loop bench of ``signoff run signoff/invref.toml`` with the
extracted core and the real bias.

.. list-table::
   :header-rows: 1

   * - Quantity
     - typical
     - slow_hot
     - slow_cold
     - fast_cold
   * - fp2, predicted (MHz)
     - 119.5
     - 117.8
     - 109.5
     - 124.4
   * - UGF, predicted / simulated (MHz)
     - 53.6 / 54.8
     - 45.7 / 44.2
     - 46.1 / 46.9
     - 63.4 / 67.9
   * - Phase margin, predicted / simulated (deg)
     - 58.7 / 60.5
     - 64.0 / 65.5
     - 61.4 / 63.5
     - 53.3 / 55.2
   * - Loop gain at 0.65 V, predicted / simulated (dB)
     - 66.7 / 66.2
     - 63.2 / 62.8
     - 66.3 / 65.7
     - 69.4 / 68.7
   * - Loop gain at 0.75 V, predicted / simulated (dB)
     - 64.9 / 64.3
     - 60.6 / 60.2
     - 63.9 / 63.2
     - 68.0 / 67.2
   * - Loop gain at 0.85 V, predicted / simulated (dB)
     - 62.7 / 62.0
     - 56.0 / 55.7
     - 60.5 / 59.8
     - 66.3 / 65.4
   * - Headroom, top / output / bottom, predicted (mV, 50 needed)
     - 225 / 229 / 78
     - 94 / 82 / -21
     - 116 / 137 / 79
     - 363 / 372 / 150
   * - Headroom, top / output / bottom, simulated (mV)
     - 218 / 227 / 84
     - 85 / 79 / 0.3
     - 108 / 136 / 88
     - 356 / 371 / 151
   * - M7 and cascode above saturation, predicted (mV)
     - 145 and 176
     - 114 and 106
     - 229 and 177
     - 163 and 230
   * - M7 and cascode above saturation, simulated (mV)
     - 164 and 157
     - 134 and 95
     - 249 and 157
     - 181 and 210

One target of the plan is missed at the signed-off corners and stays open.
The bottom of the input range at slow_hot has -21 mV of room by the model's
VDsat of the current-source unit (0.3 mV simulated), yet the loop gain at
0.65 V holds at 62.8 dB there (doc/notes, tail headroom). The loop gain at
0.85 V now holds 55 dB at the four corners with the output cascode, and misses
it only at the hot low-supply crossings (doc/notes, loop gain at 0.85 V and
the output cascode).
