Mirror sweep of the model bench out of iterations
=================================================

After the replica leg's switch became an NMOS, the model bench failed at
typical in ``signoff run signoff/invref.toml``. The model command refuses any
"stepping failed" line, so that a lost operating point can't pass, and one
point of the d3 sweep in benches/model_core.sp (the mirror's DC law) had run
out of the default 50 DC-sweep iterations and fallen back to gmin and then
source stepping. The sweep converged in the end, and the same deck with the
PMOS switch needed no stepping, so the new switch only moved that point's
Newton path.

The deck now sets ``itl2=200`` before its sweeps, which gives a point more
iterations before any fallback, and the refusal stays as it was. The model
rows at the four corners gave +3.5 to +6.7 % (rise) and +0.2 to +0.8 %
(fall) afterwards (``signoff sim signoff/invref.toml model``).
