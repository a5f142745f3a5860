Supply power under mismatch
===========================

With 110 units in M7 (220 uA in the second stage) the power row was met at
0.392 mW at typical, but thirty fixed-seed mismatch samples of the power bench
spread it with a sigma of 0.012 mW, and 6 of the 30 exceeded 0.4 mW (worst
0.417 mW; ``make mismatch``, extracted core). The spread is the bias current's
(sigma 3.1 %): the beta multiplier sets ibias by the VGS difference of xm1
and xm2 across RB, about 97 mV, and the threshold mismatch of xm1 (w=2u l=1u)
is about 3 mV of it. xm1 cannot grow without leaving the pair's current
density or length, which the constant-gm tracking needs.

We took M7 back to 100 units and re-set Rz to 0.97 of its window top
(2.41 um) with the sizing script. The nominal power is now 0.366 mW and the
worst of the thirty samples 0.386 mW. On the extracted core the fast_cold
phase margin went from 57.1 to 56.2 deg and the slow_hot UGF from 45.0 to
44.9 MHz, while the slow_hot gain rose from 56.5 to 56.8 dB, because M6 at
lower current density lifts x1 (``signoff sim signoff/invref.toml loop`` at
the four corners).
