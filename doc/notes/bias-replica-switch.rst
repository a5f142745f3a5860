Replica leg switched by a PMOS
==============================

The vbn replica leg first got a PMOS switch on its drain side, gate on en_vb,
between the mirror device xm9 and the diode at vrep. vrep sits near 0.4 V, so
with its gate at VSS the PMOS saw a gate drive of only about 0.4 V and passed
the leg's 4 uA near its threshold. Its drop took 0.2 V or more from xm9's VDS,
and channel-length modulation then left vrep lower than vbn. The readout
sat at -1.27 mV at typical, against -0.87 mV with the NMOS switch that
replaced it (itest bench, schematics), and the
30-sample mismatch record at typical gave a mean of -1.49 mV with its lowest
sample at -3.63 mV.

The switch is now an NMOS with its gate on en_v, which sees VDD less vrep,
about 0.7 V at 1.08 V. The bias takes en_v beside en_vb. The readout is
-0.57 to -1.39 mV at the four corners on the extracted core, and the
mismatch record's mean -1.08 mV (``signoff run signoff/invref.toml`` and
``make mismatch``).
