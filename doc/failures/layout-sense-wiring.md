# Layout: the start-up sense's output carried 200 fF of wiring

The first layout with the sense on p11 matched its schematic and passed both DRC decks, but the flat
extraction (`signoff extract signoff/dunrail_core.toml dunrail_core`, commit 503bd73) gave sense11
199.5 fF of wiring, 39.6 fF of it to vb and 18.5 fF to ng. In the schematic the node carries only the
junction of MSP and MSN and two small gates.

sense11 is the output of a current comparator fed by fractions of a microamp (MSN takes about 0.45 uA
of ICG in low-power mode), so each 100 fF on it adds roughly 0.2 us per volt to the sense, which must
release p11 as M11 reaches 90 % of its current.

The cause was placement. MSP and MSN sat at the far ends of their rows, beyond the M11 and M10 arrays,
and MSE and MKIN sat beyond the bias logic, so the net ran about 1,300 um of tracks and spine, beside vb
for most of the spine's length.

The fix:
- MSP and MSN sit at the near ends of their rows, next to the spines, still beside their arrays and on
  the same source straps. Each array keeps its common centroid, because every device of an array has the
  same share of its units in the shifted row.
- MSE and MKIN sit first after Cc in the capacitor row.
- sense11 keeps 1.2 um to its neighbours.

The same extraction on commit 0432245 gives sense11 101.4 fF, 23.1 fF of it to vb and 6.7 fF to ng. On
the nets of the loop the new devices cost little. Against the same extraction of commit 4430a39, drawn
before the sense, A has 349.8 against 346.3 fF and X 336.9 against 334.5 fF, and d1, d2, n7, FB and the
tail node are within 0.7 fF.
