Start-up kick that limits itself on wake
========================================

With the power-down switches first added, the start-up branch kept its old
form: xm8 drew current from vp into vn while x was high, and xm7 pulled x low
once vn rose. Waking from EN with the supply already up, the wake bench at
typical on the schematics took 2.38 us to bring VOUT within 2 mV, against the
2 us target. x settled near 0.47 V and vn near 0.2 V for about 2 us while vp
crept down from VDD at about 0.15 V/us.

The kick fed vn itself, so every microampere it drew raised vn and turned
xm7 on harder. The branch settled where xm7 just balanced the 0.1 uA pull-up,
which is a kick of about 1 uA into the 5 to 7 pF of mirror gates on vp. A
kick into vn can't be strong and stop in time at once: to stop only near the
live level, xm7 would have to stay off at the vn of the live state too.

The kick now pulls vp to vss instead, so it no longer moves vn directly. vn
rises only with the mirror current that vp turns on, and xm7 (now 0.15 um by
1 um, a mirror of xm1 at 0.075 of its W/L) lets x fall once that current
reaches roughly a quarter of its live value. The kick runs at tens of
microamperes until then. The same bench gave 0.14 to 0.38 us at the four
corners and 0.16 to 0.38 us at the eight crossings of tools/crossings.toml,
from all three starting levels (schematics), and the start-up bench 0.22 us
after a 100 ns supply ramp at typical. With the pull-up since moved behind
its switch (doc/notes, start-up node driven past the rails by EN), the
sign-off run gives 0.075 to 0.23 us on the extracted core.
