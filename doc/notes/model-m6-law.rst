Falling edge too fast with a linear second stage
================================================

With M6 as a fixed gm6, the model settled both edges in the same time,
10.1 ns at typical, against 12.4 ns rising and 13.5 ns falling on the
transistors (parameters of the typical corner, the step bench's stimulus).
The falling edge missed by 25 %.

On the falling edge M7 sinks a fixed current while M6 nearly switches off.
Its gm/ID climbs from 22 at rest to 30 in weak inversion, so gm6 falls with
the current, the second pole drops, and VOUT undershoots and rings. A linear
M6 keeps its full gm6 all the way down, and a plain exponential overstates
the current that M6 sources on the rising edge.

The model now gives M6 the EKV law, with its rest current i7, its gm6 and a
slope nvt6 (n times kT/q) fitted to M6's current against its gate voltage,
swept with x1 and out forced in the block bench, between 5 % and 250 % of i7.
With it and the loop fixes (doc/notes, model loop with too much phase margin),
the falling edge settled within 2 % of the transistors at the four corners.
