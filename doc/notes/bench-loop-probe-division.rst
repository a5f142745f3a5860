Loop probe divided by zero at DC
================================

The first loop bench formed the current-injection ratio as Ti = iy/(1 - iy),
where iy is the part of the injected current taken by the output. On a buffer
whose sense input draws no DC current, iy is exactly 1 at the lowest
frequency, and ngspice stopped with "argument out of range for divide". The
known-answer buffer in tests/cases showed it first.

We now write Middlebrook's combination with Ti expanded, so no term divides
by 1 - iy. The known-answer test, with 1 kOhm of output resistance and
10 kOhm across the sense input, checks the gain, the unity-gain frequency and
the phase margin against the analytic loop gain.
