Start-up node driven past the rails by EN
=========================================

The first power-down version cut the start-up pull-up off by putting xm6's
gate on pd. xm6 is 0.15 um by 50 um, so its 7.5 um2 of gate faced a node x
of only a few fF, and every EN edge coupled straight into x. A review run
at slow_cold put x at -0.62 V as EN rose and at VDD + 0.27 V as EN fell,
which forward-biased the n+ drains on x and turned the kick on for about
0.5 ns while the macro powered down.

We first moved the switch to xm6's source, between VDD and xm6, with xm6's
gate back on vss. x still fell to -0.6 V on EN rising (wake bench at
slow_cold on the schematics, x saved from the run). With the switch held on
the dip went away, so the charge came from the switch's own node: pd's edge
pulled that node down, and xm6's inverted channel carried it to x.

The switch (xs6, 0.3 um by 0.5 um, gate on pd) now sits between xm6 and x,
so pd couples into x only through the switch's own small overlap. The node
between the two then sits at VDD while EN is low, and its charge lifts x as
the switch closes, which starts the kick at once. x's pull-down xs5 is the
smallest NMOS (0.15 um by 0.13 um), since its channel charge lands on x as
it turns off. x now stays between -0.05 V and VDD at the four corners, the
EN-falling excursion is under 0.08 V, and the wake got faster (0.07 to 0.23 us
on the schematics, against 0.14 to 0.38 us before).
