Rz above its window
===================

While trading gain against phase margin, the best phase margin came with
Rz = 1 kOhm (w = 1 um, l = 3.6 um). With the wide M6 (gm6 about 3.8 mS at
typical) that puts Rz*gm6 at about 3.8, above the top of the window
1 + C2/Cc = 3.55 given by the sizing script. The zero then sits below the
second pole, which the specification does not allow.

The sizing script now places Rz at 0.97 of the window top at the corner where
Rz*gm6 comes nearest to it (slow_hot, 3.30 against 3.36). That gives
l = 2.92 um and about 820 ohm at typical. The phase margin at fast_cold with
the scaled bias is 54.9 degrees, against 56.0 degrees with the 1 kOhm value
and 10 um fingers on M6 (both schematic simulations).

Rz below the window
-------------------

We also tried the opposite slip, Rz drawn below 1/gm6, on the extracted core
with the loop bench at fast_cold, where the phase margin is thinnest. With
l = 0.41 um (about 170 ohm) the phase margin falls from 56.2 to 51.5 degrees,
and with w = 2 um, l = 0.41 um (about 90 ohm) to 50.6 degrees; the unity-gain
frequency stays at 67.6 to 67.7 MHz. The right-half-plane zero gm6/Cc lies
near 1 GHz, so it costs only a few degrees at 69 MHz, and most of the loss is
the left-half-plane zero that the window top gives. A slip of this kind
therefore still passes the phase margin row and is no planted fault of ours.
The layout script now places the heads and wiring of Rz from its length, so
such a change stays connected (before, a shorter Rz left Cc floating, which
the loop bench showed as 129 MHz and 3 degrees).
