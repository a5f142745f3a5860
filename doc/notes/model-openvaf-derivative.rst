OpenVAF drops a derivative
==========================

The first Verilog-A model wrote M6's current as ``i7*(1 + gm6*(vx1 - V(x1))/i7)``.
Its operating point failed in ngspice (gmin and source stepping both failed,
then a NaN on VOUT) although the model is nearly linear. A one-branch module
showed the cause: OpenVAF compiles ``p*(c + g*V/p)`` with a derivative of
zero whenever ``p`` is a parameter and the terms are added, while the current
itself comes out right. Newton then iterates with a wrong Jacobian, and the
follower's loop gain makes it diverge. ``p*(g*V/p - c)``, ``p*tanh(g*V/p)``
and ``p*ln(1 + exp(g*V/p))`` compile correctly.

The model now avoids that form, and its laws go through two analog functions
that return plain products. Because the compiled Jacobian cannot be trusted
on sight, tests/test_model_va.py compiles the model and compares its AC
admittance at the pins with the model's equations in invref/extract.py, to
0.1 % at every frequency, and its DC currents with the same equations in
Python. A dropped derivative fails the first test at once.
