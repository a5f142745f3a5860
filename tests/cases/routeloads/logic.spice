* logic: schematic
.subckt logic vss in
r1 in vss 1meg
.ends logic
