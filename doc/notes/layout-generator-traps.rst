Two traps of the Magic generators
=================================

The first DRC runs of the core failed on M2.b (0.21 um spacing) inside the
current-source rows and the mirror. For gates of 0.42 um and longer, the
kit's MOS generator with full via coverage draws its own Metal2 source and
drain strips so close to its gate bar that they break the rule. We draw
those devices with 80 or 90 % via coverage (``viasrc 80``, ``viasrc 90``),
which keeps the strips clear, and M6 with 60 % to shorten its Metal2 drain
strips, which also took its x1-to-out coupling from 17.0 to 14.7 fF.

A second run then showed devices drawn twice. Magic's ``load`` had picked up
the .mag files that the previous run left in build/layout, and the new layout
was drawn over the old one. The script now deletes them before it loads the
cell.
