VOUT kick at entry into copy mode with ATEST forced
===================================================

With the vbn readout moved to its replica, VOUT no longer moved when TEST
rose with SEL high. The testmode bench then showed the same fault on the
other branch: with SEL low and the tester already forcing 0.6 V, TEST rising
stepped VOUT by 3.46 mV at typical (schematic, ``signoff sim
signoff/invref.toml testmode``), against 2 mV.

With TEST low the copy's drain floats near 0 V, so the copy and its cascode
sit in triode with no current. When the copy gate closes, the drain jumps to
0.6 V and the source node to 0.33 V, and the channel charge of both devices
changes at once. The cascode's gate is on VFB, so its charge (about 5 fC) lands
on the 2 pF load. The copy's gate is on vbn, which it moved by 1.5 mV.

Each gate now reaches its node through 100 kOhm (rhigh) with an NMOS of
w=10u l=10u as a capacitor at the gate (about 1.5 pF in inversion). The charge
comes from that capacitor and returns with a time constant of 150 to 210 ns,
slowly enough for the loop and the bias to absorb.
With the cascode filter alone the kick was 1.48 mV, with both 0.02 mV. Every
test-mode case stays within 0.04 mV at the four corners, and the copy error
is unchanged (-0.28 % at typical).
