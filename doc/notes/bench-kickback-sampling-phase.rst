Sampling phase too short at slow_cold
=====================================

With the sampling switch closed for 5 ns, the 100 fC packet at 0.65 V came out
at 101 fC at slow_cold against 106 to 107 fC at the other corners (sampler
alone, before the switch capacitance was taken out of the capacitor). The
gate's resistance there is 6.5 kOhm and rises further as the sampled node
approaches VOUT, so the capacitor stopped about 40 mV short.

The switch is now closed for 8 ns of each 25 ns sample, and the reset from
11 to 22 ns. The packet at slow_cold and 0.65 V then agrees with the other
corners to within 0.7 fF of switch capacitance.
