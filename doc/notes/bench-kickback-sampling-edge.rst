Rest value read inside the sampling edge
========================================

The first measurement took each sampling edge at the midpoint of the 1 ns
drive ramp. Gate feedthrough reaches VOUT before the switch conducts, so at
the midpoint VOUT had already fallen by 1.4 mV from its rest, and every
residual carried a 3 uV offset from that reading.

The edge is now the time at which the drive has risen 1 % of its swing, 10 ps
into the ramp, and VOUT there is the rest of the first kick and the residual
of every other. The run also ends 2 ns past the last edge, because the last
residual was being read from beyond the end of the run.
