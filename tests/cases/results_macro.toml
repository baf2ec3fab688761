include = "tests/cases/results.limits.toml"

# CELLS
[library]
cells = ["dunrail"]
schematic = ["spice/dunrail.spice"]

[[cell]]
name = "dunrail"
layout = "build/layout/dunrail.gds"
parasitics = "c"
