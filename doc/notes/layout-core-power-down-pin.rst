The drawn core without its power-down switch
============================================

With EN added, the core's schematic gained the pd_b port and xm9, the small
PMOS that holds x1 at VDD while the macro is powered down. The layout script
of the core was not changed, so the drawn invref_ota has neither the device
nor the pin. The sign-off extracts the core for every bench of
signoff/invref.toml, and with the pin missing it gives no value at all: a run
of the planted faults (``signoff run -j 2 signoff/invref.toml --only faults``)
stops every analog row with "invref_ota can't be extracted: the port pd_b has
no label on a drawn shape of the top cell". The two faults aimed at analog
rows (swapped mux enables and the shorted RB piece) can't be judged either,
because their rows fail without the fault too. The logic rows and their fault
run without the core and pass.

This is not fixed yet. The fix belongs in layout/invref_ota.tcl, which must
draw xm9 on x1 with its source and n-well on VDD and bring its gate out as a
pd_b pin. The core's own configuration, signoff/invref_ota.toml, must then
find an LVS match with the new port before the whole circuit can be run.
