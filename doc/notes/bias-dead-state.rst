Bias operating point in the zero-current state
==============================================

The beta multiplier has two DC solutions, the live one and the one where
every branch carries no current. Before the start-up branch was in, an
operating point of the core at typical (tt, 1.2 V, 27 C) converged to the
zero-current state even with a nodeset near the live voltages, and reported
about 30 pA into M8. A testbench that takes its bias from ``.op`` alone can
therefore pass with a dead bias, or fail for the wrong reason.

The start-up branch (xm6 to xm8) fixes the circuit. xm6 pulls node x high
while vn sits at ground, xm8 then draws current from vp into vn, and xm7 pulls
x low once vn is up. We check it from a transient with ``uic`` and take the
idle current from the end of the run, never from ``.op``. In a schematic
simulation that starts the supply at its final value with vn at 0 V and vp at
VDD, the core reaches its live current in 0.6 to 1.9 us at every corner. With
the gate of xm8 tied to ground instead, the same run stays dead for the whole
20 us at slow_cold and at ss, 1.08 V, -40 C with bcs resistors, while the warm
corners still leak their way out. The dead state is real at the cold corners,
so the start-up branch is required.

After start-up x sits within 5 mV of ground, xm8 carries under 1 pA and the
only static cost is the xm6 current of 57 to 211 nA (schematic simulation,
slow_hot to fast_cold).
