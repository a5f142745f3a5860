en_vb missed the bias's pin in the macro
=======================================

The first LVS of the assembled macro split en_vb in two: the bias's switch
gate on en_vb sat on a net of its own, and netgen then failed to pair two
nets inside the decoder next to it. The top-level script ran one Metal2 line
from the mux's en_vb pin straight up to the bias's, at the mux pin's x. The
bias's pin is only 0.3 um wide at the block's edge (its Metal2 widens to
1.6 um just above), and it lies 0.5 um left of the mux's pin, so the line
ended in the gap beside it. The line now jogs onto the bias's pin in the
channel between the decoder and the bias, and the whole macro matches.
