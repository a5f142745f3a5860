* top, extracted by hierarchy
.subckt inner vss n
C0 n vss 1f
.ends inner
.subckt top vdd vss a b
x1 vss mid inner
C0 mid vss 9e-15
C1 b vss 4.5f
.ends top
