include = "tests/cases/results.limits.toml"

# CELLS
[library]
cells = ["dunrail_core", "dunrail_pass"]
schematic = ["build/netlist/{cell}.spice"]

[[cell]]
name = "dunrail_core"
layout = "build/layout/dunrail_core.gds"
parasitics = "c"

[[cell]]
name = "dunrail_pass"
layout = "build/layout/dunrail_pass.gds"
parasitics = "c"
