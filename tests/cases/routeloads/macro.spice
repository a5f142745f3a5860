* top, extracted
.subckt top vdd vss a b
X0 mid b vss vss sg13_lv_nmos w=1u l=1u
C0 mid vss 9e-15
C1 mid b 1.5f
C2 b vss 4.5fF
C3 xlogic_n1 b 0.2f
C4 a vss 1.6f
C5 mid mid 3f
C6 xtwo_inner vss 7f
C7 mid
+ vss
+ 2.5f
Rfloat0 net_1_2_3 0 1e15
.ends top
