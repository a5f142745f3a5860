* two: schematic
.subckt two vdd vss in out
r1 in out 1k
.ends two
