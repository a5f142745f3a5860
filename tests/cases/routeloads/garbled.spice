* top, extracted, with a capacitor cut short
.subckt top vdd vss a b
C0 mid vss 9e-15
C1 mid b
C2 b vss 4.5f
.ends top
