# Layout: bias resistor chains open after the first extraction

The first `signoff extract signoff/dunrail_core.toml dunrail_core` (2026-12-25) did not match: 10 res_high_po
in the layout against 2 in the schematic (series units merged), with every inner node of both chains open.

The script finds each device's terminals by reading the generated cell's shapes back from the .mag file that
Magic writes. A generated resistor cell also holds a checkpaint layer that reaches about 4 um beyond its drawn
shapes, and the script counted it in the cell's bounds, so every terminal wire of a resistor stopped short
of its contact. The MOS cells were placed correctly by chance, because their checkpaint sat evenly round them.

The bounds of a generated cell now leave the checkpaint layer out, and the same extraction matches.
