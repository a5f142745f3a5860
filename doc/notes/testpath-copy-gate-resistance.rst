Copy gate resistance at slow_cold
=================================

The first cut of the copy gate in the test mux was an NMOS of w=4u (ng=2) and
a PMOS of w=8u (ng=4), both at minimum length. In the schematic simulation of
the copy bench at slow_cold (ss, 1.08 V, -40 C) its on-resistance at 6 uA was
16 kOhm, so the copy's drain sat 92 mV below the 0.6 V that the tester holds on
ATEST. The copy current was still right (error -0.3 %), but at a sense level
of 0.85 V the drain came within 76 mV of the level where the copy current
falls by 0.5 %, against 170 mV with the drain at 0.6 V.

The cause is the gate drive near 0.6 V at low supply and cold. The NMOS sees
only about 0.5 V of gate-source voltage with its source lifted 0.6 V above
the bulk, and the PMOS sees 0.6 V against a threshold raised by its well at
VDD, so both run close to threshold.

We widened the PMOS to w=24u (ng=12), since it is the device that still
conducts there. The schematic simulation now gives 4.0 kOhm and a 23 mV drop
at slow_cold (146 mV of margin left), and 0.3 to 0.9 kOhm at the other
corners. The copy error stays within -0.5 % at sense levels of 0.65, 0.75
and 0.85 V at every corner.
