Time budget of make typical
===========================

make typical runs every bench of signoff/invref.toml at the typical corner,
side by side on eight cores, and must finish within 130 s of a fresh clone,
the Python set-up, the four layouts (about 15 s) and the model compile
included. Once every analog block was simulated as its Magic extraction
(about 500 MOS instances, each finger and dummy a device of its own) it took
168 s, of which the simulations were about 155 s of wall time and 1200
CPU-seconds.

Where the time went
-------------------

ngspice spends about 10 ms on each time point of the extracted circuit, most
of it outside the matrix solution (KLU in place of the default solver saved
only 10 %), so a transient costs what its number of time points costs. Most runs
were held to a small fixed step over their whole span, while what they
measure sits near a few edges:

* ngspice takes the smaller of TSTEP and a fiftieth of the span as its largest
  step when no TMAX is given, so ``tran 1n 5u`` (wake) and ``tran 1n 3u``
  (pins) ran at 1 ns throughout.
* The step bench ran 700 ns at 50 ps, and the model bench ran the same deck
  again on the transistors.
* The 50 us start-up ramp ran at 10 ns, 7000 points for a supply that moves
  24 mV a microsecond.
* The test-mode runs held 2 ns over 8 us.
* The model bench ran its operating point, five AC runs and two DC sweeps one
  after another in one ngspice, on a circuit that held both the follower and
  the forced copy, so each analysis solved both.

Changes
-------

Step. The largest step is 200 ps in place of 50 ps. The post script still
reads the second cycle (edges at 400 and 550 ns), because the first cycle,
which starts from the operating point, settles 15 to 30 ps sooner at the four
corners. The settling times moved by 12 ps at most in the step bench and by
26 ps in the model bench's copy of it, which lists the blocks in another
order, so ngspice pivots differently (at 50 ps both orders agree to 0.1 ps).
That is 0.2 % of the settling time and of the 12 ns margin of the typical
rows. The model bench's transistor step reads benches/step.sp and follows.

Model. benches/model_core.sp now has four parts, chosen by ``part``: the rest
point, the AC runs, the M6 sweep and the mirror sweep. Parts 1 and 2 hold only
the follower and parts 3 and 4 only the forced copy. invref/model.py starts the
AC part and the transistor step at once, and the two sweeps as soon as the
rest point is written, with the forced copy's sources set to it. The mirror
sweep still takes 30 s alone (the points near its low end need many Newton
iterations), so the bench now lasts as long as its transistor step.

Wake. The largest step is 2 ns. wake_us moves by under 0.5 ns and the
power-down figures by under 0.01 mV and 0.01 uA. wake_dip_mv reads the lowest
sampled point of a valley about 3 ns wide, in which VOUT turns at 25 mV/ns
when it starts from VDD. A run at 0.5 ns puts that dip at 200.7 mV at
typical, the 1 ns steps at 199.7 mV and the 2 ns steps at 195.8 mV. The figure
carries no row. The datasheet quotes only the dip from 0.75 V, which moved by
0.8 mV (310 to 309 mV at typical). Steps of 1 ns in all three wake runs would
add about 25 s to make typical, since they are the last runs to start.

Pins. Scenario 1 keeps 2 ns, because rep peaks about 30 ns after EN falls.
Scenarios 2 and 3 hold every input still and average a settled current, and
take 20 ns.

Start-up. The largest step is the larger of 10 ns and a thousandth of the
ramp, 10 ns after the 100 ns ramp as before and 50 ns along the 50 us one, in
which the supply moves 1.2 mV a step, less than the 2 mV band.

Test mode. VOUT's kicks ring for tens of nanoseconds after each edge, and
their peaks depend on the steps taken there. The runs now set ``trtol=1``
(7 by default), which tightens ngspice's truncation-error control near the
edges, and take up to 8 ns in between, where only ATEST and vbn settle.
Against a reference run at 0.5 ns with ``trtol=1`` the new figures lie closer
than the 2 ns ones did (table below).

Figures before and after
------------------------

Every figure below comes from ``signoff sim signoff/invref.toml BENCH --corner
CORNER`` on the extracted bias, OTA, test-current copy and mux, with the
decoder from its routed netlist, before and after the changes on the same
netlists. Figures not listed came out equal or moved by 0.02 % or less.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Before
     - After
   * - step.settle_rise_ns
     - typical / slow_hot / slow_cold
     - 12.831 / 13.831 / 14.996
     - 12.837 / 13.842 / 15.008
   * - step.settle_fall_ns
     - typical / slow_hot / slow_cold
     - 13.826 / 15.445 / 16.937
     - 13.822 / 15.445 / 16.930
   * - model.rise_error_pct
     - typical / fast_cold
     - 4.015 / 5.839
     - 3.979 / 5.752
   * - model.fall_error_pct
     - typical / fast_cold
     - 1.069 / 0.861
     - 1.096 / 0.838
   * - model.model_nvt3_mv
     - typical / fast_cold
     - 28.428 / 21.784
     - 28.430 / 21.785
   * - wake.wake_us, starts 0 / 0.75 / 1.5
     - typical
     - 0.23191 / 0.22578 / 0.22735
     - 0.23240 / 0.22586 / 0.22753
   * - wake.wake_us, starts 0 / 0.75 / 1.5
     - slow_hot
     - 0.40789 / 0.41613 / 0.41739
     - 0.40810 / 0.41628 / 0.41754
   * - wake.wake_dip_mv, starts 0.75 / 1.5
     - typical
     - 309.97 / 199.66
     - 309.15 / 195.79
   * - wake.wake_dip_mv, starts 0.75 / 1.5
     - slow_hot
     - 268.64 / 166.69
     - 268.51 / 166.47
   * - wake.fall_move_mv
     - slow_hot
     - 54.563
     - 54.558
   * - pins.rep_over_mv
     - typical / fast_cold
     - 17.247 / 19.165
     - 17.249 / 19.207
   * - startup.live_current_pct, 50 us ramp
     - slow_hot
     - 6.1e-5
     - 3.1e-5
   * - testmode.vout_sel_low_mv, scenarios 1 / 2 / 3
     - typical
     - 0.0049 / 0.0049 / 0.0237
     - 0.0041 / 0.0041 / 0.0252
   * - testmode.vout_sel_low_mv, scenarios 1 / 2 / 3
     - slow_hot
     - 0.0037 / 0.0038 / 0.0283
     - 0.0038 / 0.0037 / 0.0282
   * - testmode.vout_sel_high_mv, scenarios 4 / 5 / 6
     - typical
     - 0.8421 / 0.8505 / 0.4288
     - 0.8320 / 0.8407 / 0.4125
   * - testmode.vout_sel_high_mv, scenarios 4 / 5 / 6
     - slow_hot
     - 0.7479 / 0.7562 / 0.3026
     - 0.7342 / 0.7408 / 0.3093
   * - testmode.kick_swap_mv
     - typical / slow_hot
     - 0.4400 / 0.2917
     - 0.4166 / 0.2892
   * - testmode.vbn_dip_mv
     - typical / slow_hot
     - 5.0314 / 5.8407
     - 5.0328 / 5.8401
   * - testmode.readout_us
     - typical / slow_hot
     - 1.8055 / 2.1394
     - 1.8053 / 2.1393

The other start-up figures at both ramps and both corners, the model's
parameters other than nvt3, its loop figures, and the supply figures of the
pins bench came out equal.

The test-mode figures moved by up to 0.023 mV (kick_swap_mv at typical, 1.5 %
of its row's margin), and mostly down. To tell which figures were nearer the
circuit's own, four scenarios were also run at 0.5 ns steps with
``trtol=1`` (plain ngspice on the decks of the runs above):

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - 0.5 ns, trtol 1
     - 2 ns (before)
     - 8 ns, trtol 1 (after)
   * - vout_sel_high_mv, scenario 4
     - typical
     - 0.8318
     - 0.8421
     - 0.8320
   * - vout_sel_high_mv, scenario 6
     - typical
     - 0.3976
     - 0.4288
     - 0.4125
   * - kick_swap_mv
     - typical
     - 0.4076
     - 0.4400
     - 0.4166
   * - vout_sel_high_mv, scenario 6
     - slow_hot
     - 0.2978
     - 0.3026
     - 0.3093

The 2 ns figures were 0.005 to 0.032 mV high, the new ones 0.0001 to
0.015 mV. An 8 ns limit with the default ``trtol`` read up to 0.046 mV high
(scenario 6 at slow_hot).

CPU time after
--------------

CPU-seconds of ``signoff sim signoff/invref.toml BENCH --corner typical``, one
bench at a time on at most two cores, on the extracted blocks. The unchanged
benches were run after the changes only.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU-s before
     - CPU-s after
     - Longest run after (s)
   * - loop
     - 1
     -
     - 22
     - 18
   * - step
     - 1
     - 115
     - 37
     - 32
   * - offset
     - 30
     -
     - 91
     - 7
   * - itest
     - 1
     -
     - 14
     - 10
   * - power
     - 1
     -
     - 23
     - 19
   * - psrr
     - 1
     -
     - 7
     - 2
   * - startup
     - 2
     - 83
     - 38
     - 18
   * - testmode
     - 7
     - 230
     - 91
     - 14
   * - headroom
     - 1
     -
     - 10
     - 6
   * - wake
     - 3
     - 132
     - 74
     - 24
   * - pins
     - 3
     - 83
     - 28
     - 16
   * - model
     - 1
     - 193
     - 90
     - 51

The model bench's runs: the transistor step 40 s, the AC part 25 s, the rest
point 9 s and the mirror sweep 37 s after it, the M6 sweep 17 s, all side by
side on two cores (before, 76 s of core deck beside 113 s of step).

All benches together now take about 525 CPU-seconds against about 1000 on the
same machine before. Replaying the runs in signoff's order on eight job slots,
each slowed by the fifth that the loaded machine added before (the make
typical figures against these), gives about 85 s for the simulations, against
165 s for the runs before (155 s measured), so make typical should take
about 105 s with its set-up and layouts. make typical itself was not run for
this note.
