* two extracted blocks and a logic cell with no parasitics
.subckt top vdd vss a b
xone vdd vss a b mid one
xtwo vdd vss mid b two
xlogic vss b logic

* loads
cmid mid vss 10f
cb vss b 4f
.ends top
