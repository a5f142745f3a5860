[library]
cells = ["one", "two", "logic"]
schematic = "{cell}.spice"

[[cell]]
name = "one"
layout = "one.gds"
parasitics = "c"

[[cell]]
name = "two"
layout = "two.gds"
parasitics = "c"
