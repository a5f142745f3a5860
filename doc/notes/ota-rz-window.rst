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
