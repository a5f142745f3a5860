invref datasheet
================

invref is a unity-gain reference buffer for the baseband ADC of a 2.4 GHz
transceiver, on IHP SG13G2 with the 1.2 V devices. It takes a reference tap of
0.65 to 0.85 V through 5 kOhm and drives the 2 pF reference input of the ADC.
The amplifier is a two-stage Miller OTA biased from a constant-gm beta
multiplier. The bias resistor and the Miller zero resistor are the same rppd,
so gm, bandwidth and Rz·gm6 follow one resistor over process and temperature
instead of kT/q. The second stage's current source M7 has an NMOS cascode,
whose gate vcn comes from a branch of the bias, so the loop gain holds 55 dB
up to the top of the input range at the four signed-off corners (Known
limitations).

The four analog blocks (the core, that is the OTA with Cc and Rz, the bias,
the test-current copy and the test mux) are drawn in Magic from the kit's
device generators, each signed off alone. The decoder is written in
SystemVerilog and its subcircuit is generated from the routed netlist of the
kit's stock standard-cell flow. A top-level script places the five and
wires them into one macro, which is signed off as one cell with its LEF
(The macro).

Every figure of the whole-circuit sign-off run on this page comes from the
extracted netlists of the four blocks (capacitance only) inside the whole
circuit with the routed decoder ("extracted blocks"), with each top-level
route as one capacitor taken from the extracted macro or, where that came
within half of it, the earlier estimate. The UGF row is also judged on the
extraction of the whole macro ("extracted macro"). Figures of runs outside
CI that were made before the bias, copy and mux were drawn (the load and
supply-rejection curves, the mismatch record, the crossings and the
kickback record) say "extracted core", with the other blocks from their
schematics and estimated wire loads. A Verilog-A model of the core takes
its parameters from block runs of the extracted core at each corner and is
held to the transistors' settling ("model"). Each figure names the run that
made it and its source.

Block diagram
-------------

.. code-block:: text

              VDD ──┬─────────────────┬──────────────────────────┐
                    │                 │                          │
             ┌──────┴─────┐ vbn, vcn ┌┴───────────────┐          │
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
     - CMOS level of VDD, driven to a rail (at mid-rail the macro is half on and draws 14 uA at typical); high runs the buffer, low powers the macro down
   * - TEST, SEL
     - input
     - CMOS levels of VDD, driven to a rail (both at mid-rail draw 28 uA at typical with EN low); TEST low is the normal mode
   * - ATEST
     - inout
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
     - powered down, leakage only; VOUT open once VDD is up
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
decides every mode. With EN low every mux enable is off whatever rail TEST and
SEL sit at.

EN, TEST and SEL are CMOS inputs of the decoder's standard cells and must
always be driven to VDD or VSS, as every digital input of a hard macro. An
input left open or at mid-rail draws crossover current and can leave the
macro half on. Through 10 kOhm at VDD/2, TEST and SEL draw 28 uA with EN
low at typical and 68 uA at fast_cold, and EN alone draws 14 uA at typical
and 34 uA at fast_cold, with the buffer half on (rows ``midrail_test_sel``
and ``midrail_enable`` of the pins bench, extracted blocks, ``signoff run
signoff/invref.toml``).

"Open once VDD is up" means that VOUT holds what the supply ramp or the last
mode left on it, with nothing driving it. A ramp in 1 us with EN tied low
leaves 0.34 to 0.40 V on VOUT at the four corners, because M6 conducts during
the ramp before the x1 switch holds x1 at the rail (schematic runs of the
power-down review, Design review, finding 39).

Power-down
----------

A radio powers its receiver down between packets, and EN takes the buffer
down with its ADC. With EN low the decoder asserts pd and releases pd_b. The
bias mirror's gate vp goes to VDD, its NMOS gates (vn, vc and vbn) and the
start-up node go to VSS, the start-up pull-up is cut off, and a 0.3 um PMOS
in the core holds x1 at VDD so that M6 stays off. The vbn replica leg is off
as well, since it runs only while TEST and SEL are high, and a minimum PMOS
holds its drain rep at VDD. Without it, the mirror's gate carried rep 0.11 to
0.25 V above VDD when EN fell with the readout on (doc/notes, replica drain
above VDD in power-down). rep now peaks 14.5 to 19.2 mV above VDD for a
few nanoseconds at the edge (row ``rep_power_down``, at most 50 mV, extracted
blocks, ``signoff run signoff/invref.toml``). The switches are
0.3 um wide at L = 0.5 um and add about 1 fF to their nodes. Off in the
normal mode, each NMOS switch leaks at most 8 nA and each PMOS 0.3 nA (ff,
105 C, 0.6 V across, a schematic operating point), at most 0.16 % of the
5 uA on vn and vc. The pull-down of the start-up node is the smallest
device, because that node holds only a few fF.

The cascode's gate vcn has no switch of its own. Once the mirror is off it
decays through its two diodes, so the cascode stays on while M7 turns off
with vbn. A switch on vcn cut the cascode off some 20 ns before x1 turned M6
off, and a held VOUT rose by up to 0.2 V (Design review, finding 42).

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
     - 0.015 to 0.028
     - 0.12 to 0.14
     - 0.0003 to 0.0012
     - 0.007 to 0.037
   * - Wake-up, EN rising to VOUT within 2 mV (us)
     - 0.23
     - 0.41 to 0.42
     - 0.28 to 0.30
     - 0.13 to 0.15
   * - Dip of a held 0.75 V below its final value on wake (mV)
     - 309
     - 269
     - 407
     - 320
   * - Lowest VOUT after EN falls, from 0.75 V (mV)
     - 692
     - 698
     - 703
     - 685
   * - Largest move of VOUT in the microsecond after EN falls (mV)
     - 60
     - 55
     - 50
     - 67
   * - Lowest of sink and vcn in that microsecond (mV)
     - 272
     - 169
     - 383
     - 322
   * - Peak supply current as EN falls (uA)
     - 602
     - 487
     - 380
     - 708
   * - Highest rep above VDD after EN falls with the readout on (mV)
     - 17.2
     - 14.5
     - 16.5
     - 19.2

Each range covers the three starting states of the wake bench, VOUT at 0 V,
held at 0.75 V by the charged 2 pF, and at VDD. The figures come from
``signoff run signoff/invref.toml`` (rows ``standby_current``,
``standby_corners``, ``wake``, ``power_down_low``, ``power_down_high``,
``power_down_move`` and ``power_down_inner``, extracted blocks and the routed
decoder; the last line is row ``rep_power_down`` of the pins bench). The
wake-up takes 0.41 us at slow_hot against 0.22 us with the bias's schematic,
because the start-up node x carries 25 fF of route in the drawn bias against
the 2 fF estimated, and only the 0.1 uA pull-up charges it (doc/notes,
start-up node of the drawn bias). The dip and the
peak current are printed by the same runs (``wake_dip_mv`` and
``fall_peak_ua`` in build/signoff/invref/spec/wake). The supply current with
EN low is taken from a transient, 0.5 to 1 us after the powered-down
operating point. The leakage is highest when hot and fast: at ff and 105 C it
is 1.16 to 1.24 uA (crossings fast_low_hot, hot_low_ff_bcs and
fast_high_hot, below).

The wake-up at typical from the three starting states (``make plots``,
extracted blocks):

.. image:: plots/wake_typical.png

Test mode
---------

With SEL high, ATEST shows a replica of vbn: one more leg of the bias mirror
into two units of the current-source array, at the current density of M8.
vbn itself never reaches the pin, so a meter or a tester on ATEST cannot move
the bias of the running buffer. Entering and leaving the copy mode moves VOUT
by 28 uV at most, with a 10 MOhm meter of 10 pF or 100 pF on ATEST or a
tester forcing 0.6 V. Entering and leaving the readout, and SEL rising under
the tester, move it by 0.29 to 0.89 mV, because the replica leg switches on
with the readout and its mirror gate shares vp with the bias (rows
``testmode_vout_sel_low``, ``testmode_vout_sel_high`` and
``testmode_vout_sel_rise``, four corners, extracted blocks and the routed
decoder, ``signoff run signoff/invref.toml``). With the leg always on it was
38 uV, and with the bias from its schematic 0.31 to 0.48 mV.

Read the replica with a high-impedance meter and give it time to charge the
meter, since only the 4 uA replica leg does (2.7 uA at slow_cold). The leg
starts from zero when the readout is selected, and with a 10 MOhm, 10 pF
meter ATEST still settles within 2 mV 1.6 to 2.4 us after TEST rises, as it
did with the leg always on and before rep was held at VDD (``readout_us`` of
the testmode bench, four corners, extracted blocks, ``signoff run
signoff/invref.toml``). With 100 pF it
takes 18 to 25 us to come within 3 mV of vbn (schematic runs of the test-path
review, and 24.9 us at slow_cold in the power-down review), so a tester
should wait 3 us with a 10 pF meter and 30 us with a 100 pF one. Settled, the
readout lies 0.55 to 1.34 mV below vbn at the four corners (row
``vbn_readout``), most of it the meter's own current, and mismatch spreads it
with a sigma of 1.15 mV (Mismatch, below).

In copy mode the copy settles within 1 % 0.3 to 0.6 us after TEST rises
(schematic runs of the test-path review). Its error against a tenth of the
tail current is -0.14 to -0.43 % at the four corners (row ``test_current``,
extracted blocks), the same within 0.001 % on the copy's and the mux's own
sign-off runs.

Results
-------

The table below holds every row at the four signed-off corners. Typical is
tt, 1.2 V, 27 C; slow_hot is ss, 1.08 V, 105 C with the high passives;
slow_cold is ss, 1.08 V, -40 C with the high passives; fast_cold is ff,
1.32 V, -40 C with the low passives. The rows without a limit of the
specification (swing, live checks, test-mode checks, gain at 0.65 and 0.85 V)
are our own. signoff's own table calls these figures "on the schematic" as
long as any block is simulated from a schematic, here the decoder's netlist
written from its routed layout; its report lists invref_ota, invref_bias,
invref_itest and invref_tmux as extracted.

.. include:: results.rst

The figure of merit UGF·CL/P at the end of the table sets invref against
other buffers. At 252 to 460 MHz·pF/mW it stays within a factor of 1.8 over
the corners, because the constant-gm bias raises the current where the
devices are slow.

The loop gain and the step response at typical come from the same benches
(``make plots``, extracted blocks):

.. image:: plots/loop_typical.png

.. image:: plots/step_typical.png

The start-up curve at typical, with a 100 ns and a 50 us supply ramp from the
startup bench (``make plots``, extracted blocks):

.. image:: plots/startup_typical.png

Load capacitance
----------------

The loop is compensated for the ADC's 2 pF, and a larger load lowers the
phase margin. The load bench (benches/load_margin.sp) measures the loop at
0.75 V by double injection, as the loop bench does, with the load swept from
1.5 to 6 pF. At 2 pF it gives the loop bench's own figures. Linear
interpolation between the two loads around 50 deg gives the largest load that
keeps the margin of the specification:

.. list-table::
   :header-rows: 1

   * - Load (pF)
     - 1.5
     - 2
     - 2.5
     - 3
     - 3.5
     - 4
     - Largest load at 50 deg
   * - typical (deg)
     - 63.7
     - 60.5
     - 57.7
     - 55.1
     - 52.8
     - 50.7
     - 4.19 pF
   * - fast_cold (deg)
     - 58.7
     - 55.2
     - 52.2
     - 49.5
     - 47.2
     - 45.1
     - 2.91 pF

The figures come from ``make curves`` (extracted core inside the whole
circuit, the other blocks from their schematics), which also writes the
whole sweep to build/curves.txt. fast_cold has the least margin, as it has
the highest unity-gain frequency of the four corners. The wiring to the ADC's reference input may therefore add about 0.9 pF
to the 2 pF before fast_cold falls below 50 deg. At typical the margin falls
by about 5 deg for each picofarad.

.. image:: plots/load_margin.png

Supply rejection
----------------

The supply rejection is measured from VDD to VOUT with the input at 0.75 V
and 2 pF on the output (benches/psrr_curve.sp). At low frequency it is 62.8 dB
at typical and 55.3 dB at slow_hot. From a few tens of kilohertz it falls by
20 dB a decade with the loop gain, because the loop corrects less and less of
what the PMOS driver M6, whose source is VDD, passes to the load. Near the
unity-gain frequency most of the ripple reaches VOUT, and at 100 MHz it is
slightly amplified.

.. list-table::
   :header-rows: 1

   * - Frequency
     - 1 MHz
     - 10 MHz
     - 40 MHz
     - 100 MHz
   * - PSRR, typical (dB)
     - 35.4
     - 15.3
     - 3.1
     - -1.9
   * - PSRR, slow_hot (dB)
     - 33.3
     - 13.3
     - 1.7
     - -1.3
   * - VOUT ripple for 10 mV on VDD, typical (mV)
     - 0.17
     - 1.72
     - 7.0
     - 12.4
   * - VOUT ripple for 10 mV on VDD, slow_hot (mV)
     - 0.22
     - 2.16
     - 8.2
     - 11.6

The figures come from ``make curves`` (extracted core inside the whole
circuit, the other blocks from their schematics). The 1 MHz figures agree
within 0.1 dB with the ``psrr_1mhz`` row of the sign-off run on the extracted
blocks (35.4 and 33.4 dB), whose own bench is benches/psrr.sp. A 40 MS/s
ADC sees ripple at its sampling frequency folded to DC: 10 mV on VDD at
40 MHz gives up to 7.0 mV on VOUT at typical and 8.2 mV at slow_hot, as an
error of the reference that depends on the ripple's phase to the sampling
clock. Supply noise at the ADC's clock and its harmonics should therefore
be kept off the macro's VDD by decoupling or a supply of its own.

.. image:: plots/psrr.png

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
corner on the extracted core inside the other extracted blocks, with one operating point,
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
     - 13.38 / 12.84
     - 14.01 / 13.82
     - +4.2
     - +1.3
     - 54.9 / 55.1
     - 62.2 / 60.8
   * - slow_hot
     - 13.90 / 13.84
     - 15.48 / 15.45
     - +0.4
     - +0.2
     - 44.5 / 44.5
     - 67.1 / 65.8
   * - slow_cold
     - 15.55 / 15.01
     - 17.06 / 16.93
     - +3.6
     - +0.8
     - 47.1 / 47.1
     - 65.1 / 63.8
   * - fast_cold
     - 11.91 / 11.24
     - 16.45 / 16.26
     - +6.0
     - +1.2
     - 67.9 / 68.2
     - 57.0 / 55.5

The locked rows ``model_rise`` and ``model_fall`` allow ±15 %. The model rises
about 0.5 to 0.7 ns late at three corners, most likely because it leaves out
the tail node; the fall agrees within 1.5 %. The UGF
and phase margin columns compare the loop computed from the model's equations
with the loop computed from the core's measured port responses; the loop
bench itself gives 54.7 MHz and 60.5 deg at typical. The output cascode
enters the model only through the fitted go2 and c2 at out.

.. list-table:: Model parameters, ``signoff run signoff/invref.toml``, extracted blocks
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
     - 897
     - 874
     - 868
     - 932
   * - gm3 (uS) / c3 (fF)
     - 545 / 413
     - 500 / 399
     - 483 / 391
     - 607 / 433
   * - Cc (fF) / Rz (ohm)
     - 803 / 663
     - 883 / 727
     - 883 / 721
     - 724 / 604
   * - gm6 (mS)
     - 4.51
     - 4.13
     - 4.01
     - 5.07
   * - go2 (uS) / c2 (fF)
     - 51.3 / 290
     - 62.8 / 304
     - 53.5 / 293
     - 48.3 / 278
   * - cin (fF)
     - 56.4
     - 56.8
     - 54.2
     - 56.9
   * - i5 / i7 (uA)
     - 60.7 / 202
     - 68.5 / 231
     - 39.3 / 135
     - 55.2 / 181

From these parameters Rz·gm6 comes to 2.99, 3.00, 2.89 and 3.06 at the four
corners, inside the window from 1 to 1 + C2/Cc (3.6 to 4.1 with C2 taken as
c2 plus the 2 pF load). The GBW gm1/(2π·Cc) is 77, 60, 64 and 101 MHz, close
to the 80 MHz and 65 MHz of the plan's budget, and its spread is mostly that
of the passive corners.

Kickback
--------

The ADC kicks VOUT at every sample. We assume 40 MS/s, so each kick has one
25 ns window to recover, and a packet of 10, 30 or 100 fC drawn through a
transmission gate of kit devices into a capacitor that is reset between
samples (benches/adc_sampler.spice). ``make -j2 kickback`` runs 4000 samples
on the model at the four corners and the three input levels, each on
parameters extracted from the extracted core at its own level and corner, and
20 samples on the transistors (extracted core in the whole circuit) at typical
and slow_hot. Its record follows, generated from the run of the present
circuit with the output cascode.

.. include:: kickback_summary.rst

At 100 fC the peaks are 21 to 26 mV and recovery takes 15.6 to 17.8 ns. The
largest residual is 7.5 uV (model, slow_cold). Every kick is back within
0.1 mV before the next sample, and no sequence drifts. At slow_hot the model's
residual is within 9 % of the transistors'. At typical it is 43 to 69 %
smaller (by at most 1.94 uV), a difference that grows with the packet, as it
would from a slow pole that the model does not carry. One case, typical at
0.85 V with 10 fC, falls outside the 15 % agreement in recovery (-24.7 %);
it is listed in signoff/pending.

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
     - 5.28 ns
     - ≥ 0
   * - Worst hold slack (fast corner, EN to pd_b)
     - 0.67 ns
     - ≥ 0

The Icarus testbench checks all six outputs against the table above. It runs
every sequence of three of the eight input states, which covers each change
of one, two or all three inputs from every state. Its reset test holds EN low
with TEST and SEL in every combination of unknown (X), high-impedance (Z), low
and high, holds EN high with TEST low while SEL is X or Z, and raises and
drops EN with TEST high, where SEL or both inputs go to X or Z as EN falls.
An unknown output anywhere is counted. These are logic levels of the
simulation only. On silicon every input must be driven to a rail (Pins,
above).

The routed decoder sits in a die of 19.2 um by 22.68 um (435 um2): four rows
of 30 sites hold the fifteen cells and 32 fill cells at 54 % utilisation.
Its grid script (flow/pdn.tcl) draws Metal1 rails along the rows and one
Metal2 strap of each supply from the south to the north edge, which are the
power pins (VDD at x = 8.42 to 8.86 um, VSS at 10.34 to 10.78 um). There is no
ring and no TopMetal, since the stock grid's TopMetal ring needed a die of
140 um. EN, TEST and SEL enter on Metal3 at the west edge, pd and pd_b leave
on Metal2 at the north edge toward the bias, and the four enables leave at
the north edge toward the mux. flow/report.tcl fails the run if a pin comes
closer to a supply strap than the layer's spacing, because the pin placer
does not see the grid (doc/notes, output pins on the power straps). The kit's
full DRC deck runs on the flow's GDS with its density rules off, because a
block of 435 um2 can't meet the global densities alone, so density is left to
the chip, where fill is added (doc/notes, density rules on the decoder's
layout).

Layout
------

The core measures 71.1 um by 82.1 um (5843 um2, ``invref_ota.area_um2``),
with 632 fF of extracted wiring capacitance (``invref_ota.wiring_fF``), both
from ``signoff run signoff/invref_ota.toml``, which also finds zero DRC errors
and an LVS match. The current-source units (100 of M7, 5 of M8, 30 of M5, all
w=2u l=5u) fill fourteen rows with a dummy at each end and a substrate tie
under every row, and a full row of dummies lies above and below them. M8 takes
the middle row, filled out with dummy units, M7 is split into five rows below
it and five above, and M5's three rows sit next to M8, one below and two
above. That puts the centroid of M7 3.2 um and that of M5 3.5 um from M8's.
Each M7 row lands its drains on one Metal4 sink bus at the right of the array.
The output cascode (10 fingers of 6 um, L = 0.5 um) sits just above the
array's top tie under the lower edge of Cc, with ties of its own on three
sides. Its sources take the sink bus and its drains join the out strap of M6,
so M6, the cascode and Cc's top plate meet within about 15 um. Its gate vcn
enters on Metal2 at the right edge, away from x1, d3 and the tail.
The input pair sits above the array in common centroid (A B B A, dummies at
both ends), the mirror M3/M4 above the pair in its own n-well on vdd1, and M6
in two rows of 32 fingers in an n-well on vdd, sharing one gate strap. The
power-down pull-up xm9 sits in the same n-well at the right end of that strap,
its drain one via below x1, and pd_b runs up on Metal2 to a pin on the top
edge. Rz and Cc sit at the right of M6. The extracted x1 carries 56 fF, of
which 14.6 fF couples to out, within the 20 fF budgeted for it, and most of
that is M6's own finger overlap. out carries 104 fF and sink 74 fF.

.. image:: plots/invref_ota_layout.png

The bias, the copy and the mux are drawn the same way, each by its own
script (layout/invref_bias.tcl, invref_itest.tcl and invref_tmux.tcl), and
signed off alone with its locked row on its own extraction inside the whole
circuit.

.. list-table:: Drawn blocks, ``signoff run signoff/CELL.toml`` (DRC zero, LVS match, SIGNOFF PASS)
   :header-rows: 1

   * - Block
     - Size (um)
     - Area (um2)
     - Extracted wiring (fF)
     - Row on its own extraction
   * - invref_ota (core)
     - 71.1 by 82.1
     - 5843
     - 632
     - phase margin 55.2 to 65.5 deg (at least 50)
   * - invref_bias
     - 64.6 by 73.05
     - 4719
     - 453
     - start-up 0 to 0.50 us (at most 10)
   * - invref_itest (copy)
     - 39.1 by 21.16
     - 827
     - 54
     - copy error -0.14 to -0.43 % (within 5)
   * - invref_tmux (mux)
     - 15.8 by 6.2
     - 98
     - 21
     - copy error -0.14 to -0.43 % (within 5)
   * - invref_tctl (decoder)
     - 19.2 by 22.68
     - 435
     - (routed)
     - flow rows (Test-control logic, above)

The five blocks hold 11922 um2 together, 58 % of the macro's area (The
macro, below).

The bias holds the beta multiplier's K = 8 array as a 3 by 3 block of 2 um by
1 um fingers with xm1 at its centre, the cascodes xm1c and xm2c interleaved
A A B A A in two rows, and RB as four rppd pieces side by side between two
dummy pieces, each piece in its own substrate ring on vss. The PMOS mirror
(xm3, xm4, xm5 and the vcn branch xm11, all 2 um by 4 um fingers) fills seven
rows of ten fingers in common centroid with xm11 in the middle row and a
dummy at each end. The replica leg's mirror xm9 has fingers of 1.97 um
(25.6 um in 13), so it takes two rows of its own beside the mirror, and its
diode xm10 is drawn as two of the core's 2 um by 5 um current-source units
with end dummies, as is xm13, the diode of the vcn branch. The start-up pull-up xm6
(0.15 um by 50 um) runs straight along the top edge, since the generator
draws no folded gate. The switches and the start-up devices sit in a row at
the bottom, beside the pins of pd, pd_b, en_v and en_vb, and ibias and vcn
leave at the left edge, which will face the core's current-source array.

The copy's three units are one row of the core's 2 um by 5 um unit with a
dummy at each end and the replica cascode at its right end. Its two gate
capacitors (10 um by 10 um) sit above it and the two rhigh filter resistors
(0.5 um by 36 um) run along the top, so the filter nodes stay inside the block,
away from the mux. The mux is one row of its four switches, with its enables
at the bottom edge and ATEST on a wide Metal3 pin at the right. The replica
and copy units are drawn in their own blocks, not inside the core's array,
so each block's LVS holds (Design review, finding 30); placing them beside
the core's M5 rows is the macro's floorplan.

.. image:: plots/invref_leaves_layout.png

The bias, the copy and the mux, left to right, at one scale (``make
layout-plot``).

Our own check of two kit rules on the built GDS (``make kit_rules``) finds the
farthest N+ point 3.62 um from a substrate tie in the core (LU.b allows
20 um), 1.55 um in the bias and the mux and 5.80 um in the copy. The
closest neighbour of a wide Metal1 line is 0.27 um away in the core and
0.295 um in the bias (0.22 um needed), and of a wide Metal2 line 0.28 um in
the bias (0.24 um needed). No other wide line has a neighbour within twice its
limit, and no block has TopMetal2. On the whole macro the same check finds
the blocks' worst cases again, since the top level adds no device and no
wide line.

The macro
---------

The macro is one cell, invref, 187.0 um wide and 109.7 um tall (20514 um2,
``invref.area_um2`` of ``signoff run signoff/invref_macro.toml``). The
top-level script layout/invref.tcl reads the four blocks' GDS and the
decoder's routed die as they were signed off, places them and wires them
with straight metal, and ``make macro`` writes build/layout/invref.gds and
its LEF abstract build/layout/invref.lef.

.. image:: plots/invref_layout.png

The macro (``make layout-plot``). The core sits on a routing channel along
the bottom edge with its input pins facing left. The copy is mirrored so
its gate and sense pins face the core, and sits left of the current-source
array with its three units level with M8's row, between two of M5's rows,
7 um from the array's first column. The bias sits right of the core, and
its replica diode xm10 lies level with the top M5 row, 24 um from the
array's last column (Design review, finding 22). The decoder and the mux
fill the space under the bias, next to the bias's control pins and its vrep
pin.

vbn leaves the bias's left edge, runs down the gap beside the core and
along the bottom channel on Metal4 to the array's gate bus at the core's
lower left corner, and on up the gap between the copy and the core to the
copy's gate filter. vcn goes straight up the same gap to the cascode's
gate on the core's right edge. The copy's drain runs along the channel to
the mux, 3 um from vbn. The decoder's outputs climb into a channel of
Metal3 tracks between the decoder and the bias, and pd_b runs on along the
core's top edge, above it. None of the decoder's or ATEST's routes passes
over the core, so they stay clear of x1, d3 and the tail. Every block's ground drops
to one VSS trunk.

Route widths follow the current. The supply trunks along the bottom and top
edges are 3 um wide on Metal3, Metal4 and Metal5 with vias between, for the
macro's 0.3 mA with under 2 mV of drop from end to end. Each block's vss
and vdd join the trunks as wide as the block's own pin, except the copy's,
whose 10 um pins carry 6 uA and nothing, so 1 um of each is drawn. The
decoder and the mux take VDD from a 2 um Metal5 strap over the bias, which
has no Metal5 of its own. VOUT leaves at the core's full 1.52 um pin width
for the load's charging current, ATEST at the mux's 0.8 um pin, and every
bias and logic route is 0.2 to 0.4 um wide. The VFB riser keeps 1.9 um from
vbn's, because VFB moves with every step (2.5 fF between the two in the
extraction).

``signoff run signoff/invref_macro.toml`` judges the macro as one cell:
zero DRC errors, an LVS match of the whole macro with the decoder's
standard cells, the LEF check (size, each pin on its own net's metal, all
metal under a pin or an obstruction), and the locked UGF row at the four
corners on the extracted macro, 44.2 MHz at slow_hot to 67.8 MHz at fast_cold
(54.7 MHz at typical). The extraction holds 1325 fF of
wiring, against 1160 fF in the four blocks' own extractions. The planted
fault (a missing via on the vbn route between the channel and the riser
beside the core) splits vbn and fails the LVS.

The pins of the macro, from its LEF (``make pins`` writes this table):

.. include:: macro_pins.rst

The radio team gets the macro as these views:

.. list-table::
   :header-rows: 1

   * - View
     - File
     - Made by
   * - Layout
     - build/layout/invref.gds
     - ``make macro`` (not committed)
   * - Abstract
     - build/layout/invref.lef (CLASS BLOCK, SYMMETRY X Y)
     - ``make macro`` (not committed)
   * - Verilog view
     - views/invref.v, a black box with every pin and the supplies
     - hand-written, read by Yosys and Icarus in tests/test_macro_views.py,
       which checks its pins against the LEF and circuits/invref.spice
   * - SPICE netlist
     - circuits/invref.spice and the five block subcircuits
     - hand-written, the decoder's generated from its routed netlist
   * - Model
     - model/invref.va
     - Verilog-A, with parameters from the extracted core (Verilog-A model)

For integration, note that VFB and VOUT sit side by side on the bottom edge
and must be tied together at the ADC's reference pin, not inside the
macro. EN, TEST, SEL, VFB, VOUT and ATEST are Metal2 pins on the bottom
edge, under the VSS trunk, so they are reached from below the macro. The
supplies are best joined on their Metal5 trunks, from above or from either
side. The control inputs each drive 0.18 um2 of gate (ANTENNAGATEAREA in the
LEF), so a long top-level route to them may need an antenna diode.

The top level's own routes are simulated in signoff/invref.toml as one
capacitor a net on circuits/invref.spice. These were estimates of 2 fF per
10 um of route until the macro was drawn. Where the extracted macro gave a
route load more than half away from its estimate, the schematic now holds
the extracted figure (doc/notes, Route loads of the extracted macro, from
``make route-loads``).

Mismatch
--------

Thirty fixed-seed mismatch samples at typical, extracted core with its
output cascode, the other blocks from their schematics (``make mismatch``):

.. list-table::
   :header-rows: 1

   * - Figure
     - Mean
     - Sigma
     - Lowest
     - Highest
   * - Loop UGF (MHz)
     - 54.7
     - 1.43
     - 51.6
     - 57.7
   * - Phase margin (deg)
     - 60.6
     - 0.15
     - 60.3
     - 60.9
   * - Loop gain at 0.85 V (dB)
     - 62.0
     - 0.15
     - 61.8
     - 62.3
   * - Copy error, copy's own mismatch against M5 (%)
     - -0.63
     - 0.77
     - -1.82
     - 1.63
   * - Bias current into M8 (uA)
     - 10.10
     - 0.31
     - 9.57
     - 10.76
   * - ATEST against vbn, replica readout (mV)
     - -0.81
     - 1.15
     - -2.71
     - 1.22
   * - Supply power (mW)
     - 0.340
     - 0.011
     - 0.323
     - 0.363

Every sample meets the loop, copy and power rows, and the replica readout
stays within the 3 mV that the ``vbn_readout`` row holds the nominal circuit
to. With this mean and sigma about 3 % of parts would fall outside it (Design
review, finding 14). The bias current spreads with a sigma of 3.1 % from the
beta multiplier's own mismatch, and the power with it, which is why the second
stage runs at 200 uA and not more (doc/notes, power under mismatch). The
input offset is given below. The 95 % confidence interval of a sigma from 30
samples runs from 0.80 to 1.34 times the estimate.

Input offset
------------

The offset of the follower is VOUT against VIN at rest (0.75 V, typical), and
the ``offset_sigma`` row holds its sigma over 30 fixed-seed samples. The same
samples give the mean, which is the systematic part of the offset:

.. list-table::
   :header-rows: 1

   * - Figure
     - Mean
     - Sigma
     - Lowest
     - Highest
   * - Input offset (mV)
     - 1.49
     - 2.00
     - -1.52
     - 5.82

The figures come from the 30 samples of the ``offset_sigma`` row in
``signoff run signoff/invref.toml`` (extracted blocks inside the whole
circuit), summarised by tools/mismatch.py. With the bias, copy and mux still
from their schematics the same seeds gave a mean of 1.98 mV and a sigma of
1.74 mV. The extracted blocks hold other devices than the schematics (xm2 of
the bias, for example, is eight devices of one finger each), so each seed
draws its mismatch anew, and a sigma from 30 samples is known only to within
0.80 to 1.34 times its estimate. ``make
results`` puts the mean beside the sigma in the results table from the
samples of the sign-off run itself, and fails if they are missing.

Start-up
--------

Besides the 100 ns and 50 us ramps of the start-up rows, ramps of 1, 5 and
20 us were run once at the four corners (``make ramps``, extracted core, with
EN tied to VDD through 10 kOhm). The output is within 2 mV of its final value
at most 0.33 us after the end of the ramp (slow_hot, 1 us ramp), and already
inside at the end of every 5 us and 20 us ramp. At fast_cold the 1 us ramp
gives 1.3 ns, which the startup bench prints as it is (``ready_us`` is listed
as printed).

Crossings
---------

Corners that the ranges allow besides the four above were run once on the
present circuit with ``make -k -j2 crossings CROSSING_BENCHES="loop step
startup itest psrr testmode wake headroom"`` (extracted core, the other blocks
from their schematics, routed decoder). ff at 1.32 V and 105 C is among them
for the leakage with EN low. Every binding row holds there but the loop gain
at 0.85 V, which is 54.3 dB at 1.08 V and 105 C with the low passives at tt,
ss and ff (Known limitations). The supply current with EN low, a target at
typical only, is 1.16 to 1.24 uA at the three fast and hot corners. There the
leakage of M7 also pulls a held VOUT down by 105 to 130 mV within the
microsecond after EN falls, beyond the 100 mV that ``power_down_move``
prints against. The test-mode column is the largest move of VOUT in any
test-mode case, and the wake, standby and power-down columns are the largest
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
     - VOUT move after EN falls (mV)
     - M7 / cascode above saturation (mV)
   * - ss, 1.08 V, -40 C, low passives
     - 62.8
     - 57.3
     - 64.7 / 62.1 / 58.6
     - 12.0 / 16.2
     - 0.25
     - 36.7
     - -0.14
     - -1.04
     - 0.41
     - 0.15
     - 0.0011
     - 52
     - 253 / 137
   * - ff, 1.08 V, 105 C, high passives
     - 45.1
     - 64.3
     - 62.5 / 60.0 / 55.6
     - 14.2 / 15.5
     - 0.44
     - 33.6
     - -0.07
     - -1.12
     - 0.49
     - 0.20
     - 1.16
     - 105
     - 63 / 174
   * - tt, 1.32 V, 105 C
     - 53.3
     - 62.2
     - 66.2 / 64.8 / 63.0
     - 12.5 / 13.4
     - 0.31
     - 35.0
     - -0.31
     - -1.00
     - 0.51
     - 0.16
     - 0.42
     - 96
     - 102 / 112
   * - ss, 1.32 V, -40 C, low passives
     - 65.5
     - 57.3
     - 68.8 / 67.2 / 65.4
     - 11.4 / 15.5
     - 0.17
     - 37.0
     - -0.37
     - -0.87
     - 0.42
     - 0.11
     - 0.0034
     - 77
     - 255 / 133
   * - ff, 1.08 V, -40 C, low passives
     - 65.3
     - 55.3
     - 64.8 / 62.3 / 58.8
     - 11.7 / 16.8
     - 0.20
     - 37.1
     - -0.21
     - -0.62
     - 0.44
     - 0.12
     - 0.014
     - 50
     - 180 / 212
   * - tt, 1.08 V, 105 C, low passives
     - 60.1
     - 59.2
     - 61.8 / 59.1 / 54.3
     - 11.6 / 12.1
     - 0.41
     - 36.1
     - -0.12
     - -1.16
     - 0.55
     - 0.22
     - 0.39
     - 96
     - 104 / 93
   * - ss, 1.08 V, 105 C, low passives
     - 59.4
     - 59.8
     - 61.8 / 59.1 / 54.3
     - 11.6 / 12.2
     - 0.41
     - 36.0
     - -0.15
     - -1.47
     - 0.53
     - 0.24
     - 0.14
     - 64
     - 139 / 54
   * - ff, 1.08 V, 105 C, low passives
     - 60.4
     - 58.6
     - 61.5 / 58.9 / 54.3
     - 11.6 / 12.1
     - 0.44
     - 36.2
     - -0.06
     - -1.07
     - 0.56
     - 0.21
     - 1.16
     - 120
     - 70 / 133
   * - ff, 1.32 V, 105 C, low passives
     - 62.6
     - 58.3
     - 65.3 / 63.9 / 62.2
     - 11.1 / 11.8
     - 0.34
     - 36.6
     - -0.23
     - -0.95
     - 0.57
     - 0.16
     - 1.24
     - 130
     - 71 / 130

Known limitations
-----------------

The loop gain at 0.85 V holds 55 dB at the four signed-off corners (55.7 dB
at slow_hot, extracted blocks) but falls to about 54.3 dB at 1.08 V, 105 C with
the low passives (crossings, below), because M6 keeps only about 70 mV above
saturation there. A wider M6 reaches 55 dB at those crossings only by taking
the unity-gain frequency at slow_hot close to its 40 MHz limit (doc/notes,
loop gain at 0.85 V and the output cascode).

At ss, 1.32 V and -40 C with the high passives the start-up does not release.
The start-up node x stays high and xm8 keeps drawing current from vp, so the
bias current there is not set by RB alone. The pull-up xm6 has the whole
supply across its gate, while vn leaves the pull-down xm7 in weak inversion at
that corner. The crossings (above) run ss, 1.32 V and -40 C with the low
passives only.

The unity-gain frequency is 44.2 MHz at slow_hot, above the 40 MHz limit but
below the 50 MHz stretch row. Forty tail units reach it at every corner, but
leave 52 deg at fast_cold and put a sixth of the mismatch samples above
0.4 mW (doc/notes, UGF stretch).

At the bottom of the input range (0.65 V) at slow_hot, M5 sits only 0.34 mV
above its saturation voltage against the 50 mV that the plan asked for
(``headroom_bottom``, extracted blocks). The loop gain at 0.65 V still holds at
62.8 dB there and the settling rows hold, but the tail loses output resistance,
so the common-mode rejection is lower at that corner. A wider current-source
unit would mend it (doc/notes, tail headroom).

The vbn readout needs a dwell of up to 30 us with a 100 pF meter (Test mode,
above).

The Verilog-A model covers the normal mode only. Its top level
(model/invref_top.spice) carries the EN pin so that it drops into the same
testbenches, but it ignores EN, so a system simulation of power-down and
wake-up needs the transistor netlist.

The supply current with EN low is 1.16 to 1.24 uA at ff and 105 C (Power-down,
above), above the 1 uA that is met at typical, and a reference held on the
ADC's capacitor decays within microseconds there.

EN, TEST and SEL must be driven to a rail. Left at mid-rail through 10 kOhm
they draw up to 68 uA at fast_cold (Pins, above).

The whole-circuit runs simulate each top-level route as one capacitor to
VSS, so the coupling between routes (2.5 fF between VFB and vbn, for example)
is seen only by the UGF row on the extracted macro. The loads of vbn, vrep,
en_ib, en_v, en_vb and pd_b stay at their estimates, which lie within half
of the extracted figures (doc/notes, Route loads of the extracted macro).
