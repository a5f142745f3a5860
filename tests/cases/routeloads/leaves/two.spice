* two, extracted
.subckt two vdd vss in out
C0 in vss
+ 3f
C1 out in 1.0f
C2 out vss 2f
.ends two
