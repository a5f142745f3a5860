Cascode headroom in the bias core
=================================

The cascoded core must keep 50 mV above VDsat on every device at the slow
corners at 1.08 V. The right branch stacks RB, xm2 and xm2c under the PMOS
diode xm4, so the two NMOS share what is left between vp and the top of RB.

The first cascoded version had xm1c and xm2c equal (w=25.6u, ng=16) and a
PMOS mirror at W/L = 2 (w=8u l=4u). The schematic simulation at slow_cold
(ss, 1.08 V, -40 C, wcs) put xm2c exactly at its VDsat (VDS 88 mV). Equal
cascodes copy the full vn onto the drain of xm2, which needs far less, and
the PMOS diode at W/L = 2 took 0.58 V of the supply.

Two changes fixed it. Making xm2c four times narrower than xm1c moves about
40 mV from xm2 to xm2c, and a wider PMOS lowers VSG of xm4. At W/L = 4 the
margin of xm2c at slow_cold was 73 mV, but slow_hot (ss, 1.08 V, 105 C, wcs)
came out at 43 mV on xm2c and 58 mV on xm2, because VDsat grows with
temperature. At W/L = 8 (xm3 and xm4 w=32u l=4u, xm5 w=64u l=4u) vp rises by
another 42 mV at slow_cold and 71 mV at slow_hot. The smallest margins are now
62 mV (xm2) and 110 mV (xm2c) at slow_hot, and 114 mV (xm2c) at slow_cold.
The wider PMOS costs some supply rejection at 1 MHz (-40.1 dB at W/L = 4 and
-37.4 dB at W/L = 8 from VDD to the M8 gate, typical).
