Bias supply sensitivity from DIBL of the K device
=================================================

The first cut of the bias had no cascodes. In the schematic simulation at
typical (tt, 27 C) ibias moved by 36 %/V of supply (9.95 uA at 1.08 V, 10.85
uA at 1.32 V), and the M8 gate followed VDD at -29.6 dB at 1 MHz.

The cause is the drain of xm2. Its drain sits at vp, which follows VDD
through the diode xm4, while the drain of xm1 is fixed at its own gate.
Both run at L = 1 um because xm1 must match the density and length of the
OTA pair, so the drain-induced threshold shift of xm2 is large, and it adds
directly to the roughly 100 mV across RB that sets the current. Lengthening
the PMOS mirror from 4 um to 8 um changed the figure only from 36 to 35 %/V,
which confirmed that the PMOS side is not the cause.

We added NMOS cascodes xm1c and xm2c with a common gate at vc, the top of the
diode-connected stack xm1c over xm1. The drain of xm2 now sits near vn
whatever the supply. The schematic simulation at typical gives 7.2 %/V
(9.98 to 10.15 uA over 1.08 to 1.32 V) and -37.4 dB from VDD to the M8 gate
at 1 MHz. The remaining sensitivity comes mostly from the output conductance
of the PMOS mirror.
