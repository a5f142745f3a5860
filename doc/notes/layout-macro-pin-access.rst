Supply and sense pins of the first macro abstract
=================================================

The first LEF of the macro passed signoff's LEF check but served an
integrator badly in two ways. Magic's ``lef write -hide`` covers each metal
with one obstruction over the bounding box of that metal, less the pins. The
VDD trunk was a pin on Metal3 only, and the Metal4 pad of the decoder's VDD
strap and the strap's Metal5 reached up to it, so the Metal4 and Metal5
obstructions lay over the whole trunk and a power grid could not drop vias
onto it from above. The trunks are now drawn on Metal3, Metal4 and Metal5
with via arrays between them and labelled on all three, so the Metal5 trunks
are the supply pins and the obstructions stop short of them.

VFB had its pin on the left edge beside VIN, while VOUT left at the bottom,
so the sense line from the load would have run around the macro. VFB now
runs down the gap beside the copy and under the core to a pin beside VOUT,
and its riser keeps 1.9 um from vbn's in that gap (doc/notes, Route loads of
the extracted macro).
