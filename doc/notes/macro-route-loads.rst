Route loads of the extracted macro
==================================

The whole-circuit benches simulate the four analog blocks from their own
extractions and the decoder from its routed netlist, and model each route of
the top level as one capacitor to vss at the end of circuits/invref.spice.
Until the macro was drawn these were estimates of 2 fF per 10 um of route.
With the macro assembled by layout/invref.tcl we compared them with the
extracted layout.

The route load of a net is the macro's extracted capacitance on that net
less the capacitance that the blocks' own extractions already hold on the
ports it reaches (vrep, for example, is vrep of the bias and vbn of the
mux). Every capacitor on the net counts, to vss or to another net. The
decoder is simulated without parasitics, so its share of the wiring of
en_i, en_ib, en_v, en_vb, pd and pd_b stays in the route load. Both
extractions are Magic's, capacitance only, and the figures were made by:

.. code-block:: sh

   signoff extract signoff/invref_macro.toml invref --out build/routeloads/macro --to build/routeloads/macro_cells
   signoff extract signoff/invref.toml --out build/routeloads/leaves --to build/routeloads/leaf_cells
   python3 tools/route_loads.py build/routeloads/macro_cells/invref.spice build/routeloads/leaf_cells --net vfb --net vin

``make route-loads`` runs the three. The last command prints the load that circuits/invref.spice holds on each net
beside the extracted figure, so the estimates below are from the schematic as
it was before the change.

.. list-table:: Route loads of the top level, from the extracted macro
   :header-rows: 1

   * - Net
     - Block ports
     - Estimate
     - Extracted
     - Ratio
     - Load now
   * - vbn
     - ibias of the bias, core and copy
     - 24 fF
     - 13.10 fF
     - 0.55
     - 24 fF
   * - vcn
     - vcn of the bias and core
     - 24 fF
     - 2.82 fF
     - 0.12
     - 3 fF
   * - drain
     - drain of the copy and mux
     - 6 fF
     - 14.82 fF
     - 2.47
     - 15 fF
   * - vrep
     - vrep of the bias, vbn of the mux
     - 6 fF
     - 4.24 fF
     - 0.71
     - 6 fF
   * - en_i
     - mux
     - 4 fF
     - 6.61 fF
     - 1.65
     - 7 fF
   * - en_ib
     - mux
     - 4 fF
     - 5.79 fF
     - 1.45
     - 4 fF
   * - en_v
     - bias and mux
     - 4 fF
     - 5.89 fF
     - 1.47
     - 4 fF
   * - en_vb
     - bias and mux
     - 8 fF
     - 5.81 fF
     - 0.73
     - 8 fF
   * - pd
     - bias
     - 6 fF
     - 1.90 fF
     - 0.32
     - 2 fF
   * - pd_b
     - bias and core
     - 8 fF
     - 10.08 fF
     - 1.26
     - 8 fF
   * - atest
     - atest of the mux
     - 10 fF
     - 2.25 fF
     - 0.22
     - 2 fF
   * - vout
     - out of the core
     - 10 fF
     - 2.29 fF
     - 0.23
     - 2 fF

Where the extracted figure differs from the estimate by more than half (a
ratio under 0.5 or over 1.5), circuits/invref.spice now holds the extracted
figure rounded to 1 fF. The other estimates were kept. The estimates of vcn,
pd, atest and vout were far too high, and the route from the copy to the mux
(drain) carries more than twice its estimate. Note that en_ib (1.45) and
en_v (1.47) lie close to the upper bound, so a small change of the top-level
wiring can move them across.

Each load is a single capacitor to vss, so coupling between two routes of
the top level is lumped to ground. For example, the extracted macro holds
2.5 fF between vfb and vbn, where VFB's riser runs down the gap between the
copy and the core 1.9 um from vbn's and under vbn's channel route. At
0.6 um apart the two risers had coupled 3.9 fF. A 0.2 V step on VFB then
moves vbn's 7 pF of gates by under 0.1 mV.

The two inputs had no load in the schematic. The same run gives 10.24 fF of
route on vfb, which runs from the core's left edge to its pin beside VOUT on
the bottom edge, and 3.03 fF on vin, so circuits/invref.spice now holds
cvfb at 10 fF and cvin at 3 fF. The commands above must be run again after
any change of the macro's layout.
