invref datasheet
================

invref is a unity-gain reference buffer for the baseband ADC of a 2.4 GHz
transceiver, on IHP SG13G2 with the 1.2 V devices. It takes a reference tap of
0.65 to 0.85 V through 5 kOhm and drives the 2 pF reference input of the ADC.
The amplifier is a two-stage Miller OTA biased from a constant-gm beta
multiplier. The bias resistor and the Miller zero resistor are the same rppd,
so gm, bandwidth and Rz·gm6 follow one resistor over process and temperature
instead of kT/q.

Every figure on this page comes from the schematic. The core is not drawn
yet, so no figure comes from an extracted layout, and the Verilog-A model is
not built yet.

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
   * - TEST, SEL
     - input
     - CMOS levels of VDD; TEST low is the normal mode
   * - ATEST
     - analog
     - test readout, open while TEST is low

Test mode
---------

.. list-table::
   :header-rows: 1

   * - TEST
     - SEL
     - ATEST
   * - 0
     - x
     - open
   * - 1
     - 0
     - sinks a tenth of the tail current with ATEST held at 0.6 V
   * - 1
     - 1
     - shows vbn, the gate voltage of the current sources (0.34 to 0.42 V at the four corners, ``make testmode``, schematic)

Read vbn with a high-impedance meter, and wait about 2 us after TEST rises
before reading. A meter of 10 MOhm and 10 pF that starts at 0 V shares its
charge with vbn, which dips by 171 to 245 mV, and ATEST settles within 2 mV of
vbn 0.91 to 1.33 us after the TEST edge (``make testmode`` at the four
corners, schematic).

Results
-------

The table below holds every row at the four signed-off corners. Typical is
tt, 1.2 V, 27 C; slow_hot is ss, 1.08 V, 105 C with the high passives;
slow_cold is ss, 1.08 V, -40 C with the high passives; fast_cold is ff,
1.32 V, -40 C with the low passives. The rows without a limit of the
specification (swing, live checks, test-mode checks) are our own.

.. include:: results.rst

The loop gain and the step response at typical come from the same benches
(``make plots``, schematic):

.. image:: plots/loop_typical.png

.. image:: plots/step_typical.png

Crossings
---------

Corners that the ranges allow besides the four above were run once with
``make crossings`` (schematic). Every binding row holds there.

.. list-table::
   :header-rows: 1

   * - Corner
     - UGF (MHz)
     - PM (deg)
     - Gain 0.65 / 0.75 / 0.85 V (dB)
     - Settling rise / fall (ns)
     - Start-up, 100 ns ramp (us)
     - PSRR 1 MHz (dB)
   * - ss, 1.08 V, -40 C, low passives
     - 61.0
     - 56.7
     - 59.6 / 57.7 / 54.8
     - 12.1 / 17.0
     - 2.46
     - 36.0
   * - ff, 1.08 V, 105 C, high passives
     - 44.1
     - 65.1
     - 57.7 / 55.8 / 52.0
     - 13.8 / 15.4
     - 0.97
     - 32.9
   * - tt, 1.32 V, 105 C
     - 52.2
     - 61.9
     - 60.7 / 60.0 / 58.8
     - 12.7 / 13.5
     - 0.89
     - 34.4
   * - ss, 1.32 V, -40 C, low passives
     - 63.8
     - 56.4
     - 62.9 / 62.0 / 60.7
     - 11.6 / 16.4
     - 1.20
     - 36.4
   * - ff, 1.08 V, -40 C, low passives
     - 63.4
     - 55.1
     - 59.5 / 57.7 / 54.8
     - 11.8 / 17.1
     - 1.00
     - 36.4

Known limitations
-----------------

The loop gain at 0.85 V falls to 51.7 dB at slow_hot (schematic), because the
input pair runs short of VDS at 1.08 V. The static follower error stays within
0.3 mV at the four corners and 0.42 mV at the crossings, and the settled swing
within 0.15 mV of the input step (step bench, schematic), so the binding rows
hold, but the 55 dB that the plan aimed at there is missed.

The unity-gain frequency is 43.0 MHz at slow_hot (schematic), above the 40 MHz
limit but below the 50 MHz stretch row. The phase margin at fast_cold is
54.8 deg before extraction. Both margins will shrink once the core is drawn and
extracted.
