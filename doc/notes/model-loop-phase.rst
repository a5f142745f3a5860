Model loop with too much phase margin
=====================================

The first set of parameters came from the core's admittances read one by
one: the x1-to-out coupling from the current at out, the mirror capacitance
from the impedance at d3 (334 fF), and the input as one capacitor to ground.
Computed from the model's own equations, the follower's loop then had
50.9 MHz and 70.4 deg at typical, against 56.2 MHz and 61.3 deg from the
measured port admittances of the extracted core (the loop bench gives
55.7 MHz and 61.2 deg). Replacing the model's admittances by the measured
ones one at a time found three causes:

- M6's gate and drain charges are not reciprocal. Seen from out, x1 couples
  through 1.12 pF; seen from x1, out couples through only 0.97 pF. The
  Miller integrator is the second, and taking it raised the UGF to 56.2 MHz.
  With the M6 overlap left out altogether the model gave 72.1 MHz.
- The transconductance into x1 lags more than the mirror pole at d3 makes
  it, because M4's drain current also answers its gate through a
  transcapacitance. This cost 2.8 deg.
- The pair's gate capacitances couple inp to inn through the tail, so VOUT
  feeds back into VIN through the 5 kOhm source. This cost 2.9 deg.

The extraction now fits Cc, Rz and the direct coupling cgd to the current
that out drives into x1, fits c3 to the transconductance from both inputs
into x1 with gm3 from d3, and splits the input capacitance into a part to
ground and a part to inn (cpair). The model's loop then has 56.2 MHz and
62.5 deg against 56.0 MHz and 61.4 deg for the core. The remaining degree is
spread over what the model does not carry, such as the real part that vbn
adds at out (fit_misfit_pct of about 15 % on that response).
