vbn replica read 3.5 mV low
===========================

The first replica leg of the bias mirror was drawn as w=25.6u ng=8, the right
W/L for 4 uA against the 10 uA of xm5, but with 3.2 um fingers where the
mirror uses 2 um. In the operating point at typical (schematic) vrep sat
3.5 mV below vbn, and the vbn readout with the 10 MOhm meter came to
-4.5 mV against its 3 mV row.

The narrow-width effect of the PMOS is the cause: the threshold of a 2 um
finger differs enough from that of a 3.2 um one to move the leg's current by
about 3.5 %. With 13 fingers of 1.97 um the replica sits within 0.16 mV of
vbn at typical, slow_cold and fast_cold, and the readout is -0.84 mV at
typical, most of it the meter's 40 nA.
