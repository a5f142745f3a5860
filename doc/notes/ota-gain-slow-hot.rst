DC loop gain of the OTA at slow_hot
===================================

The first sizing of the OTA put M6 at gm/ID 15 (W = 175 um, L = 0.4 um) and
the mirror M3/M4 at L = 0.4 um. In schematic simulation, with the bias current
scaled by 1.215 as the constant-gm bias predicts at slow_hot, the DC loop gain
at 0.75 V was 52.6 dB, below the 55 dB limit of the specification, and 45.3 dB
at 0.85 V.

The cause is the VDS of the input pair at 1.08 V. The node x1 sits at
VDD - VSG6 (0.61 V at slow_hot) and the tail at 0.75 V - VGS1 (0.29 V), so M2
has only 0.32 V and a gm/gds of about 19 at L = 1 um. M2 sets most of the
output conductance of the first stage, and at 0.85 V it is close to leaving
saturation.

We widened M6 to 40 fingers of 9 um (W = 360 um, gm/ID 19 at typical). Its
lower VSG lifts x1 by about 50 mV and gives M2 the missing VDS. The mirror went
to L = 0.5 um with the same finger width. The gain at 0.75 V is now 55.8 dB at
slow_hot (scaled bias) and 59.4 dB at typical, both schematic simulations. The
price is C1 (about 1 pF from the sizing script), which lowers the loop UGF from
58 to 53 MHz at typical. The gain at 0.85 V at slow_hot (51.5 dB) still misses
the 55 dB target in the budgets of the architecture.
