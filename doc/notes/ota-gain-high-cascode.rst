Loop gain at 0.85 V and the output cascode
==========================================

With the input at 0.85 V and the supply at 1.08 V the loop gain fell to
53.3 dB at slow_hot on the extracted core, and to 52.1 dB at the hot
low-supply crossings, against the 55 dB that the plan aims at over the whole
input range. The first attempt, longer devices in the pair, the mirror or M6,
is in the note on the gain with low passives. Each cost more phase margin at
fast_cold than it gave.

Where the conductance sits
--------------------------

An operating point at slow_hot with the input at 0.85 V (schematic, the
circuit before the cascode) gave at the output node 98.9 uS for M6, at
0.227 V of VSD against a saturation voltage of 0.149 V, and 30.6 uS for M7.
The kit's NMOS keeps a gds/ID near 0.12 /V when hot even at L = 5 um (0.09 /V
at 10 um), so M7 alone took a quarter of the output conductance. In the first
stage M2 gives 19.2 uS against 5.6 uS for M4. Lengthening M7 would have moved
the whole current-source array, which it shares with the tail, M8, the copy
and the replica.

Attempts
--------

Each attempt below is a loop run with the circuit changed as stated, every
block from its schematic (``signoff sim signoff/invref.toml loop --schematic``
at the corner named, and ``signoff sim tools/crossings.toml loop --schematic``
at the crossings). Power is that of the power bench at typical.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Gain at 0.85 V, slow_hot
     - Hot low-supply crossings
     - UGF at slow_hot
     - Phase margin at fast_cold
     - Power at typical
   * - Before (no cascode, Cc 0.77 pF)
     - 53.25 dB
     - 52.1 dB
     - 45.1 MHz
     - 56.0 deg
     - 0.361 mW
   * - Cascode on M7, Cc 0.77 pF, Rz 693 Ohm
     - 55.7 dB
     - not run
     - not recorded
     - 53.8 deg
     - 0.341 mW
   * - Cascode on M7, Cc 0.80 pF, Rz 662 Ohm (taken)
     - 55.70 dB
     - 54.27 to 54.34 dB
     - 44.3 MHz
     - 54.66 deg
     - 0.341 mW
   * - As taken, M6 at 720 um (80 fingers)
     - 56.56 dB
     - 55.00 dB (ff)
     - 42.3 MHz
     - 55.08 deg
     - 0.341 mW
   * - As taken, M6 at 864 um (96 fingers)
     - 57.21 dB
     - 55.55 dB (ff)
     - 40.5 MHz
     - 55.48 deg
     - 0.341 mW

The cascode (an NMOS of 60 um by 0.5 um between M7 and the output) takes
M7's conductance out of the output node. Its gate vcn comes from a new branch
of the bias: 1.9 uA from the mirror into a diode at the cascode's current
density stacked on one unit of the array, so sink sits near vbn and M7's
margin follows its own saturation voltage over the corners. The headroom
bench gives M7 103 to 228 mV above saturation and the cascode 127 to 230 mV
with the output at 0.65 V (schematic, four corners). A first try took the
cascode's gate from the bias's vc node instead, which left M7 only 9 to
17 mV above saturation at slow_hot, and a single diode in strong inversion
for vcn moved too far with temperature.

The higher output resistance cost 1.3 deg at fast_cold with Cc unchanged, and
an ideal source on vcn gave the same loss, so the sink node's pole is not the
cause. Cc went to 0.80 pF and Rz was set again at 0.97 of its window top
(``make sizing``), which brings the margin back to 54.7 deg. The power fell
because M7 now runs near the VDS of M8 instead of at the output's 0.75 V: an
operating point at typical gives 200.8 uA in M7 against 219.5 uA before, while
the new bias branch takes 1.9 uA.

A wider M6 lifts x1 and gives M2 more VDS, which is what the crossings lack.
It also adds to C1, so the UGF at slow_hot falls by about 2 MHz for each
0.5 dB at the crossings. Reaching 55 dB there with margin would leave the
UGF row at slow_hot within 4 % of its 40 MHz limit, so we did not take it.
M6 shorter (L = 0.25 um) went the other way: 56.6 deg at fast_cold but
54.8 dB at slow_hot.

Result
------

gain_high is a binding row at the four signed-off corners. On the extracted
core it gives 55.7 dB at slow_hot and 59.8 to 65.4 dB at the other three, the
phase margin at fast_cold is 55.2 deg and the power at typical 0.342 mW
(``signoff run signoff/invref.toml``). The hot
low-supply crossings (1.08 V, 105 C, low passives, tt, ss and ff) stay about
0.7 dB short of 55 dB (54.27 to 54.33 dB, ``make crossings``, extracted core)
and are listed in signoff/pending. The cascode also
takes load margin: the largest load that keeps 50 deg at fast_cold fell from
about 3.1 pF to 2.9 pF (``make curves``, extracted core; datasheet, Load
capacitance).
