# Layout: the drawn core starts too slowly at ss and -40 C

The first extracted run of the core start-up bench on the redrawn core gave 35.8 us at ss_cold against the
row's 20 us, where the schematic gives 14.6 us (`signoff sim signoff/dunrail_core.toml core_startup --corner
ss_cold`, with and without `--schematic`, 2026-12-25). At tt it was 10.3 us against 3.4 us.

Probing the fast-mode case showed two slow steps. The beta multiplier left its zero state about 3 us late,
and FAST then rose at about two thirds of the schematic's rate. Both kick and FAST are charged by a few nA
at power-up. The extraction gave FAST 220 fF of wiring, of which 78 fF went to FASTB (which falls while FAST
rises) and 75 fF to ENB, and gave kick 118 fF, mostly to itail and modeb. The cause was the layout's net
order: spines and channel tracks were sorted by name, so FAST, FASTB and ENB, and itail, kick and modeb, ran
side by side over most of the core's width and height, and the mode logic sat at the far end of its rows.

The fix:
- the mode logic and the start-up devices sit at the near end of their rows, next to the spines;
- the bias PMOS row sits directly above the bias NMOS row;
- FAST, FASTB and kick keep 1.2 um to their neighbours, and FAST and FASTB each run beside a rail.

FAST now carries 62 fF and kick 68 fF, and the same run gives 19.0 us at ss_cold (row met). The margin is
thin, and the schematic's own margin is 5.4 us.

With the mode preset in the bias, the whole `signoff run signoff/dunrail_core.toml -j 2` of 2026-12-25
gave 19.6 us at ss_cold on the extracted core, where the schematic gave 20.7 us. After the FASTB pull-down
was lengthened to L 5, the same run gives 20.8 us at ss_cold (7.4 us at tt, 3.7 us at ff_hot), so the row
is missed, and the schematic gives 21.9 us (`signoff sim signoff/dunrail_core.toml core_startup --corner
ss_cold --schematic`). Both come from the 100 us ramp in fast mode. The start is now set by the circuit,
and the extracted core starts about 1 us sooner than the schematic.
