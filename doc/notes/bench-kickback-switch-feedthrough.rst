Sampling switch kicking VOUT on its own
=======================================

The first sampler used a transmission gate with a PMOS three times wider than
its NMOS (6 um against 2 um), sized for even on-resistance. With the capacitor
left out, its gate feedthrough and channel charge alone dipped VOUT by 3.1 mV
at typical, as much as a tenth of the 26.5 mV dip of the 100 fC packet. The two
devices move opposite charges, and the wide PMOS left most of its own
uncancelled.

Equal devices (4 um each, L = 0.13 um) leave a dip of 1.8 mV with no
capacitor. Their on-resistance is 1.0 to 1.8 kOhm at typical over the three levels, and
up to 6.5 kOhm at slow_cold and 0.65 V, where the NMOS is nearly off.
