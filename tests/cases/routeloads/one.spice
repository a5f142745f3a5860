* one: schematic
.subckt one vdd vss in out tap
r1 in tap 1k
r2 tap out 1k
.ends one
