include = "tests/cases/results.limits.toml"

# CELLS
[library]
cells = ["dunrail_divider"]
schematic = ["build/netlist/{cell}.spice"]
layout = "build/layout/{cell}.gds"

# PROJECT ROWS
[[spec]]
name = "tap_error"
figure = "divider_tap.tap_error_pct"
max = 0.5
unit = "%"
about = "divider alone; |FB / VOUT - 0.75| / 0.75"
