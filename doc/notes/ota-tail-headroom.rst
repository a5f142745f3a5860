Tail headroom at slow_hot
=========================

The bottom of the input range must leave 50 mV between the tail voltage and the
saturation voltage of M5 at the slow corners. The sizing script finds -45 mV at
slow_hot with the input at 0.65 V. The tail sits at 0.205 V because the bias
current rises by 21 % there, while the VDsat of the 2 uA unit at L = 5 um,
taken from the model, grows to 0.25 V (gm/ID 7.5).

This is not fixed. The unit and the input pair are shared with the bias and
the test copy, so neither can change inside the OTA alone. In schematic
simulation at slow_hot with the scaled bias the supply current falls by
6.3 uA from 0.75 V to 0.65 V at the input, part of which is M7 at its lower
VDS. The loop gain at 0.65 V stays at 57.8 dB and the 1 % settling at 9 to
15 ns, so M5 leaves saturation only slightly.
