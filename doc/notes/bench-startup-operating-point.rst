Start-up reference point taken at zero supply
=============================================

The start-up bench compares the supply current at the end of its ramp run with
an operating point of the same circuit. Its supply was a plain PWL source, so
the operating point took the PWL value at time zero, 0 V, and the current
ratio came out at -2e9 %.

The supply now carries a DC value of VDD beside its ramp. ngspice uses the DC
value for the operating point and the ramp for the transient, which starts
from zero with uic.
