Density rules on the decoder's layout
=====================================

The first run of the stock flow on invref_tctl routed cleanly (no router DRC
error, no antenna or unrouted net), but the flow's own DRC step (``make drc``
with the platform's sg13g2_minimal deck) reported 15 markers. All 15 were
density rules: AFil.g/g1 and AFil.g2/g3 (Activ), GFil.g (GatPoly), M1 to M5
.j/k and Fil.h/k, TM1.c/d and TM2.c/d, each flagged once over the whole
140 x 140 um die. Ten cells and 2582 fill cells can't bring a die of that size
to the global densities, and the flow adds no Activ or GatPoly fill.

Density is a rule of the chip, where the fill is added around and over every
macro, so the block is not held to it. The flow script now runs the kit's
full deck (run_drc.py, front-end, back-end and the maximal rules) with
``--no_density`` on 6_final.gds, in place of the minimal deck. It finds no
marker, and its markers go into the flow's ``violations`` figure together with
the router's DRC count and the antenna and unrouted nets.
