include = "tests/cases/results.limits.toml"

# CELLS
[library]
cells = ["dunrail_core", "dunrail_pass"]
schematic = ["build/netlist/{cell}.spice"]

[[cell]]
name = "dunrail_core"
layout = "build/layout/dunrail_core.gds"
parasitics = "c"

# PROJECT ROWS
[[spec]]
name = "iq_model_hot"
figure = "model_sweep.iq_lp_ua"
max = 80
unit = "uA"
about = "low-power quiescent current of the real-number model at 85 C"
