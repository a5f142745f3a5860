VOUT dip on wake
================

A reference held at 0.75 V by the ADC's charged 2 pF dips on wake before it
recovers. In the wake bench on the schematics the dip below the final value
is 413 mV at slow_cold (``wake_dip_mv``, start 0.75 V), 259 to 420 mV at the
eight crossings, and VOUT is back within 2 mV 0.22 us after EN rises.

In power-down x1 is held at VDD so that M6 is off. On wake M5 and M7 take
their current from the same vbn as it rises, while x1 still sits at VDD. The
pair is balanced as long as VOUT equals VIN, so x1 only moves once M7 has
pulled VOUT down, and with I7/I5 = 3.3 the output falls much faster than the
tail can slew x1 through C1 and Cc.

We tried delaying M7 behind a resistor from vbn to its gate (7 pF of gate).
At slow_cold, about 11 kOhm of rppd cut the dip to 173 mV and about 50 kOhm
of rhigh to 139 mV, with wakes of 0.21 and 0.44 us, and about 150 kOhm of
rhigh still left 134 mV with a wake of 0.96 us (schematic runs of the wake
bench with the resistor added to a scratch copy of the core).
The floor is the step of x1 itself, about 0.45 V from VDD to its live level,
coupled into VOUT by Cc/(Cc + CL), about 125 mV. A smaller dip needs x1 parked
near its live level, where the 576 um of M6 would leak far more than the
power-down target allows.

The core keeps a plain vbn on M7. The dip lies inside the wake time, and the
ADC does not convert before the buffer is awake, so the datasheet gives the
dip and the wake time beside it.
