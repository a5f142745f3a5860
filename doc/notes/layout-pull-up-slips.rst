Two slips on the x1 pull-up
===========================

The first LVS run of the core with the power-down pull-up xm9 found its gate
on a net of its own, apart from the pd_b pin. We had drawn the via1 from the
gate's Metal1 pad to the pd_b route as a 0.19 um square, the size of one cut.
Magic's GDS output fills a via area with 0.19 um cuts inside a 5 nm border,
so a box that small gives no cut at all, and neither Magic nor the DRC deck
reports it. A via box in the script must be at least 0.2 um on each side.

The same run failed M1.d (0.09 um2) on the drain of xm9. At w = 0.3 um the
generator's contact pad is 0.3 by 0.21 um, and nothing joins it on Metal1,
because the drain goes straight up to the x1 bar on Metal2. A Metal1 patch
below the pad brings it to 0.13 um2, clear of the gate contact above.

While redrawing the current-source rows we also found that the Metal1 link
from the Rz ring had ended 2.2 um short of the array's top tie ever since the
array lost a row of M7 units. LVS can't see this, because the substrate joins
the ring to vss anyway. The link is now drawn from the top tie, wherever the
rows put it.
