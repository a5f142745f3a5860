Gate of the output cascode
==========================

Power-down
----------

The first cascode branch had a minimum NMOS on pd that pulled vcn to VSS with
the other bias nodes. The fresh review of the cascode held VOUT at 0.75 V on
the 2 pF and let EN fall. vcn dropped in 1.3 to 2.7 ns, while the pull-up on
x1 takes 12 to 27 ns to turn M6 off, so the cascode cut the second stage's
sink first and M6 pulled the held reference up to 0.90 to 0.95 V. The same
edge coupled sink down to -127 mV at slow_cold (schematic runs of the wake
bench).

A weaker switch only moved the problem. At w = 0.15 um the held VOUT still
rose by 126 to 150 mV with L = 1 um and 69 to 116 mV with L = 3 um, and sink
still went 22 to 127 mV below VSS. We removed the switch. Once EN turns the
mirror off, xm11 stops and vcn decays through its two diodes, so the cascode
stays on while M7 turns off with vbn. VOUT now moves down by 49 to 62 mV in
the microsecond after EN falls, and sink and vcn stay at 0.14 V or above (wake
bench, schematic, four corners, VOUT held at 0.75 V). The rows
``power_down_move`` and ``power_down_inner`` print both figures. The supply
current with EN low does not change, since the diodes only discharge vcn.

Diode density
-------------

The diode xm12 was first 2 um wide at 1.9 uA, 0.95 uA/um against the
cascode's 3.3 uA/um, so its VGS was lower than the cascode's and sink sat 34
to 76 mV below vbn. With the output at 0.65 V, M7 then kept only 40 mV
above saturation at ff, 1.08 V, 105 C with the low passives and 36 mV with
the high ones (headroom bench, schematic). At 0.6 um, the cascode's density, sink
rose by about 70 mV and the cascode itself fell to 5 mV at ss, 1.08 V, 105 C
with the low passives. At 1.2 um M7 keeps 63 mV or more and the cascode
54 mV or more over the four corners and the nine crossings (schematic).
