Kickback packet larger than its sampling capacitor
==================================================

The first kickback bench set the sampling capacitor to charge/level, so that
a capacitor reset to VSS would take 10, 30 or 100 fC from VOUT. An ammeter in
series with the sampler showed 16.5 fC per sample in the 10 fC case at
0.75 V. The transmission gate and the reset switch load the sampled node with
about 8.8 fF of their own (junctions and gate overlap), and that node is
charged to VOUT and reset with the capacitor.

We now define the packet as the net charge drawn from VOUT in one sample,
which the ammeter measures. The sampler alone, driven from an ideal source,
gives 8.1 to 9.6 fF of switch capacitance over the four corners, the three
levels and the three packets, so the capacitor is charge/level less 8.8 fF.
The measured packet is printed with every sequence and lies within 0.3 fC of
10 fC and within 1 % of 30 and 100 fC at typical.
