invref datasheet
================

invref is a unity-gain reference buffer for the baseband ADC of a 2.4 GHz
transceiver, on IHP SG13G2 with the 1.2 V devices. It takes a reference tap of
0.65 to 0.85 V through 5 kOhm and drives the 2 pF reference input of the ADC.
The amplifier is a two-stage Miller OTA biased from a constant-gm beta
multiplier. The bias resistor and the Miller zero resistor are the same rppd,
so gm, bandwidth and Rz·gm6 follow one resistor over process and temperature
instead of kT/q.

The core (the OTA with Cc and Rz) is drawn in Magic from the kit's device
generators, and every figure of the buffer on this page comes from its
extracted netlist (capacitance only) inside the whole circuit, with the bias,
the test copy, the mux and the decoder simulated from their schematics. The
other blocks keep their estimated wire loads. The decoder is written in
SystemVerilog and its subcircuit is generated from the routed netlist of the
kit's stock standard-cell flow. A Verilog-A model of the core takes its
parameters from block runs of the extracted core at each corner and is held
to the transistors' settling. Each figure names the run that made it and says
whether it comes from the extracted core, a schematic or the model.

Block diagram
-------------

.. code-block:: text

              VDD ──┬─────────────────┬──────────────────────────┐
                    │                 │                          │
             ┌──────┴─────┐   vbn    ┌┴───────────────┐          │
             │ invref_bias├─────────►│ invref_ota     ├──► VOUT ─┼── 2 pF (ADC)
             │ beta mult. │  VIN ───►│ inp  M1-M8     │          │
             │ + start-up │  VFB ───►│ inn  Cc, Rz    │          │
             └──┬──────┬──┘          └────────────────┘          │
            vbn │      │ vrep (replica of vbn)                   │
             ┌──┴──────┴──┐ drain ┌─────────────┐                │
             │invref_itest├──────►│ invref_tmux ├──► ATEST       │
             │ 3 units +  │ vrep─►│ two TGs     │                │
             │ cascode    │       └──────▲──────┘                │
             └────────────┘              │ enables               │
             EN, TEST, SEL ────►┌────────┴────┐                  │
                                │ invref_tctl │                  │
                                └─────────────┘                  │
              VSS ───────────────────────────────────────────────┘

The loop closes outside the macro, so VFB must be tied to VOUT at the load.
Each block is one SPICE subcircuit in circuits/. The decoder invref_tctl is
written in SystemVerilog and its subcircuit is generated from the routed
netlist of the kit's standard-cell flow.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V, -40 to 105 C
   * - VIN
     - input
     - reference tap, 0.75 V at rest, 0.65 to 0.85 V, source 5 kOhm
   * - VFB
     - input
     - feedback sense, tied to VOUT at the load
   * - VOUT
     - output
     - buffered reference into 2 pF
   * - EN
     - input
     - CMOS level of VDD; high runs the buffer, low powers the macro down
   * - TEST, SEL
     - input
     - CMOS levels of VDD; TEST low is the normal mode
   * - ATEST
     - analog
     - test readout, open while TEST is low

Modes
-----

.. list-table::
   :header-rows: 1

   * - EN
     - TEST
     - SEL
     - Macro
     - ATEST
   * - 0
     - x
     - x
     - powered down, leakage only, VOUT open
     - open
   * - 1
     - 0
     - x
     - normal mode
     - open
   * - 1
     - 1
     - 0
     - test mode, buffer running
     - sinks a tenth of the tail current with ATEST held at 0.6 V
   * - 1
     - 1
     - 1
     - test mode, buffer running
     - shows a replica of vbn, the gate voltage of the current sources

The decoder takes EN beside TEST and SEL, so one block of synthesised logic
decides every mode. With EN low every mux enable is off whatever TEST and SEL
are, unknown levels included.

Power-down
----------

A radio powers its receiver down between packets, and EN takes the buffer
down with its ADC. With EN low the decoder asserts pd and releases pd_b. The
bias mirror's gate vp goes to VDD, its NMOS gates (vn, vc and vbn) and the
start-up node go to VSS, the start-up pull-up is cut off, and a 0.3 um PMOS
in the core holds x1 at VDD so that M6 stays off. The vbn replica leg is off
as well, since it runs only while TEST and SEL are high. The switches are
0.3 um wide at L = 0.5 um and add about 1 fF to their nodes. Off in the
normal mode, each NMOS switch leaks at most 8 nA and each PMOS 0.3 nA (ff,
105 C, 0.6 V across, a schematic operating point), at most 0.16 % of the
5 uA on vn and vc. The pull-down of the start-up node is the smallest
device, because that node holds only a few fF.

With M6 and M7 both off, VOUT is open and drifts with their leakage, toward
VSS because the 100 units of M7 leak more than M6. A 0.75 V held on the ADC's
2 pF halves in about 60 us at typical, but at ff, 1.32 V and 105 C it falls to
0.56 V within 1 us and rests near 34 mV (schematic runs of the power-down
review, Design review, finding 36), so a reference can't be assumed held
across a power-down when hot.

On wake the start-up branch pulls vp down at tens of microamperes until the
mirror current reaches about a quarter of its live value, then the beta
multiplier regenerates on its own (doc/notes, start-up kick on wake). x1 is
released at once, and vbn follows the bias. M5 and M7 turn on together while
x1 still sits at VDD, so a reference held at 0.75 V dips by a few hundred
millivolts before M6 catches it (doc/notes, VOUT dip on wake). The dip is
over within the wake time below, and the ADC does not convert before then.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_hot
     - slow_cold
     - fast_cold
   * - Supply current with EN low (uA)
     - 0.015 to 0.032
     - 0.13 to 0.17
     - 0.0003 to 0.0012
     - 0.007 to 0.036
   * - Wake-up, EN rising to VOUT within 2 mV (us)
     - 0.13
     - 0.21 to 0.23
     - 0.13 to 0.15
     - 0.075 to 0.087
   * - Dip of a held 0.75 V below its final value on wake (mV)
     - 319
     - 303
     - 410
     - 332
   * - Lowest VOUT after EN falls, from 0.75 V (mV)
     - 690
     - 693
     - 704
     - 684
   * - Peak supply current as EN falls (uA)
     - 582
     - 497
     - 392
     - 618

Each range covers the three starting states of the wake bench, VOUT at 0 V,
held at 0.75 V by the charged 2 pF, and at VDD. The figures come from
``signoff run signoff/invref.toml`` (rows ``standby_current``,
``standby_corners``, ``wake``, ``power_down_low`` and ``power_down_high``,
extracted core with the other blocks from their schematics). The dip and the
peak current are printed by the same runs (``wake_dip_mv`` and
``fall_peak_ua`` in build/signoff/invref/spec/wake). The supply current with
EN low is taken from a transient, 0.5 to 1 us after the powered-down
operating point. The leakage is highest when hot and fast: at ff and 105 C it
is 1.2 to 1.42 uA (crossings fast_low_hot, hot_low_ff_bcs and
fast_high_hot, below).

.. image:: plots/wake_typical.png

Test mode
---------

With SEL high, ATEST shows a replica of vbn: one more leg of the bias mirror
into two units of the current-source array, at the current density of M8.
vbn itself never reaches the pin, so a meter or a tester on ATEST cannot move
the bias of the running buffer. Entering and leaving the copy mode moves VOUT
by 28 uV at most, with a 10 MOhm meter of 10 pF or 100 pF on ATEST or a
tester forcing 0.6 V. Entering and leaving the readout, and SEL rising under
the tester, move it by 0.25 to 0.44 mV, because the replica leg now switches
on with the readout and its mirror gate shares vp with the bias (rows
``testmode_vout_sel_low``, ``testmode_vout_sel_high`` and
``testmode_vout_sel_rise``, four corners, extracted core and the routed
decoder, ``signoff run signoff/invref.toml``). With the leg always on it was
38 uV.

Read the replica with a high-impedance meter and give it time to charge the
meter, since only the 4 uA replica leg does (2.7 uA at slow_cold). The leg
starts from zero when the readout is selected, and with a 10 MOhm, 10 pF
meter ATEST still settles within 2 mV 1.6 to 2.4 us after TEST rises, as it
did with the leg always on (``readout_us`` of the testmode bench, four
corners, extracted core, ``signoff run signoff/invref.toml``). With 100 pF it
takes 18 to 25 us to come within 3 mV of vbn (schematic runs of the test-path
review, and 24.9 us at slow_cold in the power-down review), so a tester
should wait 3 us with a 10 pF meter and 30 us with a 100 pF one. Settled, the
readout lies 0.57 to 1.39 mV below vbn at the four corners (row
``vbn_readout``), most of it the meter's own current, and mismatch spreads it
with a sigma of 1.18 mV (Mismatch, below).

In copy mode the copy settles within 1 % 0.3 to 0.6 us after TEST rises
(schematic runs of the test-path review). Its error against a tenth of the
tail current is -0.16 to -0.43 % at the four corners (row ``test_current``).

Results
-------

The table below holds every row at the four signed-off corners. Typical is
tt, 1.2 V, 27 C; slow_hot is ss, 1.08 V, 105 C with the high passives;
slow_cold is ss, 1.08 V, -40 C with the high passives; fast_cold is ff,
1.32 V, -40 C with the low passives. The rows without a limit of the
specification (swing, live checks, test-mode checks, gain at 0.65 and 0.85 V)
are our own. signoff's own table calls these figures "on the schematic" as
long as any block is simulated from its schematic; its report lists
invref_ota as extracted.

.. include:: results.rst

The figure of merit UGF·CL/P at the end of the table sets invref against
other buffers. At 243 to 433 MHz·pF/mW it stays within a factor of 1.8 over
the corners, because the constant-gm bias raises the current where the
devices are slow.

The loop gain and the step response at typical come from the same benches
(``make plots``, extracted core):

.. image:: plots/loop_typical.png

.. image:: plots/step_typical.png

The start-up curve at typical, with a 100 ns and a 50 us supply ramp from the
startup bench (``make plots``, extracted core):

.. image:: plots/startup_typical.png

Verilog-A model
---------------

model/invref.va describes the core at its pins, around its rest point, with
the equations of the two-stage OTA. The pair delivers
i5·tanh(gm1·vd/i5), so the first stage slews at i5/Cc. Half of that current
reaches x1 directly and half through the mirror node d3, whose diode M3 follows
an EKV law with the capacitance c3 at its gate, so the mirror pole slows down
as M1 turns off on a rising step. x1 carries go1 and c1, Cc runs through Rz to
out, and the gate-drain capacitance of M6 (cgd) couples x1 to out. M6 follows
an EKV law of slope nvt6 around gm6 into go2 and c2, and M7 sinks a fixed i7,
so VOUT falls at most at i7/(CL + Cc). The 5 kOhm source sees cin at inp, of
which cpair couples through the tail to inn. The model uses continuous-time
constructs only and is compiled by OpenVAF.

The model bench (``python3 -m invref.model``) measures every parameter at each
corner on the extracted core inside the leaf blocks, with one operating point,
five AC runs and two DC sweeps (benches/model_core.sp), and fits them to the
model's own small-signal equations (invref/extract.py). It then runs the step
of the step bench on the model and on the transistors, and compares the 1 %
settling of both edges. Parameters pass only through files of the same run.

.. list-table:: Model against transistors, ``signoff run signoff/invref.toml``
   :header-rows: 1

   * - Corner
     - Rise, model / transistors (ns)
     - Fall, model / transistors (ns)
     - Rise error (%)
     - Fall error (%)
     - UGF, model / core responses (MHz)
     - PM, model / core responses (deg)
   * - typical
     - 13.00 / 12.37
     - 13.63 / 13.51
     - +5.1
     - +0.8
     - 56.2 / 56.0
     - 62.5 / 61.4
   * - slow_hot
     - 13.44 / 12.99
     - 15.10 / 15.01
     - +3.4
     - +0.6
     - 45.4 / 45.2
     - 67.2 / 66.1
   * - slow_cold
     - 14.92 / 14.11
     - 16.46 / 16.42
     - +5.7
     - +0.2
     - 48.2 / 47.9
     - 65.6 / 64.7
   * - fast_cold
     - 11.57 / 10.85
     - 15.64 / 15.62
     - +6.6
     - +0.2
     - 69.5 / 69.4
     - 57.6 / 56.4

The locked rows ``model_rise`` and ``model_fall`` allow ±15 %. The model rises
about 0.6 ns late at every corner, most likely because it leaves out the tail
node (about 54 fF at typical); the fall agrees within 1 %. The UGF and phase
margin columns compare the loop computed from the model's equations with the
loop computed from the core's measured port responses; the loop bench itself
gives 55.7 MHz and 61.2 deg at typical.

.. list-table:: Model parameters, ``signoff run signoff/invref.toml``, extracted core
   :header-rows: 1

   * - Parameter
     - typical
     - slow_hot
     - slow_cold
     - fast_cold
   * - gm1 (uS)
     - 391
     - 335
     - 358
     - 458
   * - go1 (uS)
     - 20.9
     - 21.5
     - 18.5
     - 20.8
   * - c1 (fF)
     - 912
     - 885
     - 885
     - 951
   * - gm3 (uS) / c3 (fF)
     - 545 / 413
     - 500 / 399
     - 483 / 391
     - 606 / 433
   * - Cc (fF) / Rz (ohm)
     - 769 / 690
     - 845 / 759
     - 844 / 753
     - 693 / 624
   * - gm6 (mS)
     - 4.81
     - 4.33
     - 4.32
     - 5.50
   * - go2 (uS) / c2 (fF)
     - 90.0 / 340
     - 98.0 / 355
     - 90.4 / 350
     - 91.5 / 328
   * - cin (fF)
     - 56.4
     - 56.8
     - 54.2
     - 56.8
   * - i5 / i7 (uA)
     - 60.7 / 219
     - 68.5 / 246
     - 39.3 / 149
     - 55.2 / 201

From these parameters Rz·gm6 comes to 3.32, 3.29, 3.25 and 3.43 at the four
corners, inside the window from 1 to 1 + C2/Cc (3.8 to 4.4 with C2 taken as
c2 plus the 2 pF load). The GBW gm1/(2π·Cc) is 81, 63, 67 and 105 MHz, close
to the 80 MHz and 65 MHz of the plan's budget, and its spread is mostly that
of the passive corners.

Kickback
--------

The ADC kicks VOUT at every sample. We assume 40 MS/s, so each kick has one
25 ns window to recover, and a packet of 10, 30 or 100 fC drawn through a
transmission gate of kit devices into a capacitor that is reset between
samples (benches/adc_sampler.spice). ``make -j2 kickback`` runs 4000 samples
on the model at the four corners and the three input levels, and 20 samples on
the transistors (extracted core in the whole circuit) at typical and slow_hot.
Its record follows; the tables are generated from those runs, which were made
before the power-down switches were added and have not been repeated. In the
normal mode the switches moved the unity-gain frequency and the phase margin
by under 0.1 % at every corner, and the supply power at typical fell from
0.366 to 0.361 mW with the replica leg off (``signoff run
signoff/invref.toml`` before and after).

.. include:: kickback_summary.rst

The two sets agree within 15 % in peak and recovery and within 2 uV in
residual at every level of both corners. A review of the first circuit found
peaks of 28 to 30 mV, recovery in 15 to 18.5 ns and residuals of 8 uV or less
with 100 fC kicks. The peaks here are 21 to 25 mV, because the packet now
passes through the sampler's own resistance (1 to 6.5 kOhm) and the re-centred
core has more bandwidth; recovery (15 to 18 ns) and residual (at most 6.7 uV,
model, slow_cold) are of the same order. Every kick is back within 0.1 mV
before the next sample, and no sequence drifts.

.. image:: plots/kickback_residual_charge.png

.. image:: plots/kickback_residual_histogram.png

Test-control logic
------------------

rtl/invref_tctl.sv decodes EN, TEST and SEL into the four enables of the test
mux and the power-down pair pd and pd_b, which drive the switches in the bias
and the core. With EN low every mux enable is off whatever TEST and SEL are,
and pd is high.

.. list-table:: Decoder outputs
   :header-rows: 1

   * - EN
     - TEST
     - SEL
     - en_i, en_ib
     - en_v, en_vb
     - pd, pd_b
   * - 0
     - x
     - x
     - 0, 1
     - 0, 1
     - 1, 0
   * - 1
     - 0
     - x
     - 0, 1
     - 0, 1
     - 0, 1
   * - 1
     - 1
     - 0
     - 1, 0
     - 0, 1
     - 0, 1
   * - 1
     - 1
     - 1
     - 0, 1
     - 1, 0
     - 0, 1

flow/run.sh takes it through the kit's stock OpenROAD flow (platform
ihp-sg13g2) to a routed block of fifteen cells: six gates and nine port
buffers. A virtual clock of 10 ns with 2 ns of input and output delay times
every input-to-output path (EN to all six outputs, TEST and SEL to the four
enables) at the slow and fast corners with a 5 % derate, and the script fails
if any path is untimed or a slack is infinite. tools/tctl_spice.py writes
circuits/invref_tctl.spice from the flow's final netlist, and the sign-off
checks that the committed file equals the one just built, so every
simulation of the whole circuit runs the routed decoder.

.. list-table:: Logic and flow, ``signoff sim signoff/invref.toml logic`` and ``flow``
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - Bench failures, RTL and routed netlist (1575 checks each)
     - 0
     - 0
   * - Unknown outputs from power-up
     - 0
     - 0
   * - Routing and DRC violations
     - 0
     - 0
   * - Worst setup slack (slow corner, EN to en_v)
     - 5.25 ns
     - ≥ 0
   * - Worst hold slack (fast corner, EN to pd_b)
     - 0.68 ns
     - ≥ 0

The Icarus testbench checks all six outputs against the table above. It runs
every sequence of three of the eight input states, which covers each change
of one, two or all three inputs from every state. Its reset test holds EN low
with TEST and SEL in every combination of unknown, open, low and high, holds
EN high with TEST low while SEL is unknown or open, and raises and drops EN
with TEST high, where SEL or both inputs go open or unknown as EN falls. An
unknown output anywhere is counted. The kit's full DRC deck runs on the
flow's GDS with its density rules off, because a 140 um block with fifteen
cells can't meet the global densities alone, so density is left to the chip,
where fill is added (doc/notes, density rules on the decoder's layout).

Layout
------

The core measures 71.1 um by 82.1 um (5843 um2, ``invref_ota.area_um2``),
with 608 fF of extracted wiring capacitance (``invref_ota.wiring_fF``), both
from ``signoff run signoff/invref_ota.toml``, which also finds zero DRC errors
and an LVS match. The current-source units (100 of M7, 5 of M8, 30 of M5, all
w=2u l=5u) fill fourteen rows with a dummy at each end and a substrate tie
under every row, and a full row of dummies lies above and below them. M8 takes
the middle row, filled out with dummy units, M7 is split into five rows below
it and five above, and M5's three rows sit next to M8, one below and two
above. That puts the centroid of M7 3.2 um and that of M5 3.5 um from M8's.
The input pair sits above the array in common centroid (A B B A, dummies at
both ends), the mirror M3/M4 above the pair in its own n-well on vdd1, and M6
in two rows of 32 fingers in an n-well on vdd, sharing one gate strap. The
power-down pull-up xm9 sits in the same n-well at the right end of that strap,
its drain one via below x1, and pd_b runs up on Metal2 to a pin on the top
edge. Rz and Cc sit at the right of M6. The extracted x1 carries 56 fF, of
which 14.7 fF couples to out, within the 20 fF budgeted for it, and most of
that is M6's own finger overlap.

.. image:: plots/invref_ota_layout.png

Our own check of two kit rules on the built GDS (``make kit_rules``) finds the
farthest N+ point 2.55 um from a substrate tie (LU.b allows 20 um) and the
closest neighbour of a wide Metal1 line 0.27 um away (0.22 um needed). Metal2
to Metal5 carry no neighbour within twice their limit, and the core has no
TopMetal2.

Mismatch
--------

Thirty fixed-seed mismatch samples at typical, extracted core, with the
power-down switches in place (``make mismatch``):

.. list-table::
   :header-rows: 1

   * - Figure
     - Mean
     - Sigma
     - Lowest
     - Highest
   * - Loop UGF (MHz)
     - 55.9
     - 1.18
     - 53.5
     - 57.4
   * - Phase margin (deg)
     - 61.2
     - 0.18
     - 60.8
     - 61.7
   * - Copy error, copy's own mismatch against M5 (%)
     - -0.23
     - 0.68
     - -1.41
     - 1.18
   * - Bias current into M8 (uA)
     - 10.10
     - 0.31
     - 9.57
     - 10.76
   * - ATEST against vbn, replica readout (mV)
     - -1.08
     - 1.18
     - -3.21
     - 1.45
   * - Supply power (mW)
     - 0.359
     - 0.011
     - 0.340
     - 0.383

Every sample meets the loop, copy and power rows. One sample of the replica
readout lies 3.21 mV below vbn, outside the 3 mV that the ``vbn_readout``
row holds the nominal circuit to, and about 5 % of parts would, with this
mean and sigma (Design review, finding 14). The bias current spreads with a
sigma of 3.1 % from the beta multiplier's own mismatch, and the power with
it, which is why the second stage runs at 200 uA and not more (doc/notes,
power under mismatch). The input offset sigma is the ``offset_sigma`` row of
the results table. Adding the power-down devices moved the kit's mismatch
draws among the devices, so that row's 30-sample sigma read 1.52 mV before
this change and 1.78 and then 1.17 mV in its sign-off runs, with no change
near the pair. The 95 % confidence interval of a sigma from 30 samples runs
from 0.80 to 1.34 times the estimate.

Start-up
--------

Besides the 100 ns and 50 us ramps of the start-up rows, ramps of 1, 5 and
20 us were run once at the four corners (``make ramps``, extracted core, with
EN tied to VDD through 10 kOhm). The output is within 2 mV of its final value
at most 0.32 us after the end of the ramp (slow_hot, 1 us ramp), and already
inside at the end of every 5 us and 20 us ramp. At fast_cold the 1 us ramp
gives 1.1 ns, which the sign-off took for a figure without its unit until the
startup bench listed ``ready_us`` as printed, so that corner was rerun alone
(``signoff sim signoff/invref.toml startup --corner fast_cold --at
vdd_ramp=1u,5u,20u``).

Crossings
---------

Corners that the ranges allow besides the four above were run once on the
present circuit with ``make -k -j3 crossings`` (extracted core, routed
decoder), and the copy, readout and test-mode columns again with
``make -k -j3 crossings CROSSING_BENCHES="itest testmode"`` after the
replica leg's switch became an NMOS. ff at 1.32 V and 105 C is among them
for the leakage with EN low. Every binding row holds there, including the DC
gain at 1.08 V and 105 C with the low passives, where the constant-gm bias
runs its highest current. The supply current with EN low, a target at
typical only, is 1.2 to 1.42 uA at the three fast and hot corners, and the
loop gain at 0.85 V misses the 55 dB that the plan aims at in the hot corners
at 1.08 V (Known limitations). The test-mode column is the largest move of
VOUT in any test-mode case, and the wake and standby columns are the largest
over the three starting levels.

.. list-table::
   :header-rows: 1

   * - Corner
     - UGF (MHz)
     - PM (deg)
     - Gain 0.65 / 0.75 / 0.85 V (dB)
     - Settling rise / fall (ns)
     - Start-up, 100 ns ramp (us)
     - PSRR 1 MHz (dB)
     - Copy error (%)
     - ATEST - vbn (mV)
     - VOUT in test mode (mV)
     - Wake-up (us)
     - Supply current with EN low (uA)
   * - ss, 1.08 V, -40 C, low passives
     - 63.7
     - 57.9
     - 60.4 / 58.6 / 55.9
     - 11.6 / 15.4
     - 0.24
     - 36.9
     - -0.14
     - -1.04
     - 0.38
     - 0.15
     - 0.0011
   * - ff, 1.08 V, 105 C, high passives
     - 46.0
     - 65.0
     - 58.0 / 56.4 / 53.1
     - 13.4 / 15.0
     - 0.42
     - 33.8
     - -0.07
     - -1.12
     - 0.47
     - 0.20
     - 1.38
   * - tt, 1.32 V, 105 C
     - 54.2
     - 62.4
     - 61.0 / 60.3 / 59.2
     - 12.2 / 13.1
     - 0.30
     - 35.3
     - -0.31
     - -1.00
     - 0.54
     - 0.16
     - 0.523
   * - ss, 1.32 V, -40 C, low passives
     - 66.5
     - 57.9
     - 63.5 / 62.6 / 61.4
     - 11.1 / 14.9
     - 0.17
     - 37.2
     - -0.37
     - -0.87
     - 0.40
     - 0.10
     - 0.00325
   * - ff, 1.08 V, -40 C, low passives
     - 66.3
     - 56.3
     - 60.3 / 58.6 / 56.0
     - 11.3 / 16.1
     - 0.20
     - 37.3
     - -0.21
     - -0.62
     - 0.44
     - 0.12
     - 0.0141
   * - tt, 1.08 V, 105 C, low passives
     - 60.9
     - 59.4
     - 57.8 / 56.0 / 52.2
     - 11.4 / 11.9
     - 0.40
     - 36.4
     - -0.12
     - -1.16
     - 0.49
     - 0.22
     - 0.47
   * - ss, 1.08 V, 105 C, low passives
     - 60.2
     - 59.9
     - 58.0 / 56.1 / 52.2
     - 11.4 / 12.0
     - 0.40
     - 36.3
     - -0.15
     - -1.47
     - 0.49
     - 0.23
     - 0.166
   * - ff, 1.08 V, 105 C, low passives
     - 61.4
     - 58.9
     - 57.5 / 55.7 / 52.1
     - 11.3 / 11.9
     - 0.42
     - 36.5
     - -0.07
     - -1.07
     - 0.48
     - 0.20
     - 1.36
   * - ff, 1.32 V, 105 C, low passives
     - 63.7
     - 58.6
     - 60.3 / 59.6 / 58.6
     - 10.8 / 11.5
     - 0.33
     - 36.8
     - -0.23
     - -0.95
     - 0.60
     - 0.15
     - 1.42

Known limitations
-----------------

The loop gain at 0.85 V falls to 53.3 dB at slow_hot and 52.1 dB at 1.08 V,
105 C with the low passives (extracted core), because the input pair and M6
run short of VDS at 1.08 V and the kit's NMOS has a gm/gds of only about 20 at
L = 1 um when hot. The static follower error stays within 3.0 mV and the
settled swing within 0.6 mV of the input step at the four corners (step
bench, ``signoff run signoff/invref.toml``), so the binding rows hold, but the 55 dB that the plan aimed at there
is missed. A longer pair or M6 costs more phase margin than it gives in gain
(doc/notes, gain with low passives).

The unity-gain frequency is 44.9 MHz at slow_hot, above the 40 MHz limit but
below the 50 MHz stretch row (doc/notes, UGF stretch).

At the bottom of the input range (0.65 V) at slow_hot, M5 sits only 0.23 mV
above its saturation voltage against the 50 mV that the plan asked for
(``headroom_bottom``, extracted core). The loop gain at 0.65 V still holds at
58.5 dB there and the settling rows hold, but the tail loses output resistance,
so the common-mode rejection is lower at that corner. A wider current-source
unit would mend it (doc/notes, tail headroom).

The vbn readout needs a dwell of up to 30 us with a 100 pF meter (Test mode,
above).

The Verilog-A model covers the normal mode only. Its top level
(model/invref_top.spice) carries the EN pin so that it drops into the same
testbenches, but it ignores EN, so a system simulation of power-down and
wake-up needs the transistor netlist.

The supply current with EN low is 1.2 to 1.42 uA at ff and 105 C (Power-down,
above), above the 1 uA that is met at typical, and a reference held on the
ADC's capacitor decays within microseconds there.
