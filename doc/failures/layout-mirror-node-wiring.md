# Layout: phase margin lost to wiring on the mirror nodes

After the first stage took its new sizes, the extracted regulator gave 47.9 deg of phase margin in fast
mode at 100 uA and 47.0 deg in low-power mode at 10 uA at tt, where the schematic gives 54.8 and 51.1 deg
(`signoff sim signoff/dunrail.toml stability --corner tt -j 2`, with and without `--schematic`,
2026-12-25).

We reran the probe at fast mode and 100 uA on copies of the extracted netlist with the wiring capacitance
of one net group removed at a time. Removing it from d1, d2, n7 and the tail node gave back all of the
loss (53.8 deg against 53.9 deg with no wiring at all), and d1 and d2 alone were worth about 4 deg each.
Wiring on X and A moved the margin by under 2 deg. Each mirror node carried about 140 fF: the input pair
sat at the far end of a sink row, 300 um from the spines, and its loads three rows higher, across the
M11 rows.

The fix puts M9 and its copies, the pair, M7 and M8 and the tail in one short row directly under the
load row, with the pair next to the spines, and gives d1, d2 and n7 1.2 um to their neighbours. The
mirror nodes now carry 75 to 79 fF, and the same runs give 52.4 and 50.3 deg.

With the final first stage and bias, the extracted runs of 2026-12-25 give 51.5 and 49.6 deg.
