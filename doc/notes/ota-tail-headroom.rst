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

Measured on the extracted core
------------------------------

The headroom bench now measures all three conditions of the plan on the
extracted core inside the whole circuit. A replica of one finger of M5, M2 and
M6 sits in the bench, driven by voltage-controlled sources from the buffer's
own nodes, so it takes each device's VGS, VDS and VSB without loading the
buffer, and the kit's model gives its saturation voltage (PSP's ``vdss``). At
slow_hot the tail sits 0.25 mV above the 0.242 V saturation voltage of the
unit with the input at 0.65 V, against the 50 mV of the plan; the other three
corners leave 84 to 151 mV (``signoff sim signoff/invref.toml headroom``, each
corner). The conditions at the top of the range (M2, 81 mV at slow_hot) and at
the output (M6, 78 mV) hold and are rows of their own; the bottom one is a
stretch row until the unit is widened, which moves the whole current-source
array of the layout and the unit of the test copy and the replica.
