# Model: the excursion at the mode change was a third of the transistors'

We ran the model once on the mode change of the modeswitch bench (1 mA, low-power to fast), with the
parameters of the model bench at tt (core extracted). The model moved VOUT by 4.2 mV, against 12.9 mV from
the transistors (`signoff sim` of the modeswitch bench at tt), an error of 67 %. Its excursion was only the
step between its two settled levels, 1.1963 V in low-power mode and 1.2005 V in fast mode, because every
bias current followed the one ramp measured on the core's supply current, and M10 and M11 took exactly the
same current all through it.

## What the transistors do

We reran the deck that `signoff sim signoff/dunrail.toml modeswitch --corner tt` wrote (core extracted) in
ngspice to 260 us, with A, X, ICG, icg10 and p11 saved. The worst excursion does not come from the ramp
but from the edge itself:
- VOUT falls 10.1 mV 0.16 us after MODE rises, rises 12.9 mV above its level at 0.76 us, and is back within
  1 mV about 5 us later.
- The ramp, about 100 us later, lifts VOUT by 6.1 mV at most and then dips 2.5 mV under its final level.

Copies of the model bench's ramp deck, with the regulator cut open (X held at the 1 mA gate voltage, VOUT at
1.2 V, FB at REF, tt, core extracted, 10 ns steps), show why. The MODE edge kicks ICG by about 0.36 uA for a
few microseconds (we did not trace the coupling inside the bias), and the kick reaches A through RD10 and
M10 earlier than it reaches X through M12, the p11 line and M11. The net current into X, 0.109 uA before the
edge, goes to 0.57 uA at 30 ns, -0.18 uA at 0.6 us and 0.28 uA at 2 us, and settles within about 5 us. With
X held at 0 V, so that M9, M10 and M8 carry nothing, M11 and M6 alone rise from 31.19 to 32.63 uA 1.1 us
after the edge. During the ramp the net current dips to -0.02 uA and peaks at 0.21 uA before it settles at
0.049 uA, so there too the two paths part by a fraction of a microampere, not by a few.

## Fix

The model bench now measures each path as a block response. It runs a deck of the regulator cut open with
MODE rising, once with X held at the 1 mA gate voltage and once at 0 V, over the ramp and as long again as
its 10 to 90 % span. The run at 0 V gives the current of M11 with M6, and that current less the net current
of the other run gives M10 with M8. The bench writes the change of each from its low-power level on a time
grid from the edge (10 ns for 2 us, 50 ns to 10 us, 250 ns beyond), and after a rising edge from settled
low-power mode the model's M11 and M10 follow those tables while the other bias currents follow the ramp. A
falling edge, or a rise from part way down, still moves M10 and M11 together, and no row holds the fall.

At 0 V on X, M11 runs at a larger Vsd, so both tables change a few percent more over the edge than the stage
deck's currents do (105 uA at tt, where that deck gives 98 uA for M11 and 3 uA for M6). That part cancels in
the net current at X and shifts only M9's balanced current after the edge.

The bench compares the model with a run of the whole regulator like the modeswitch bench, stopped once the
ramp has ended, and prints `mode_switch_error_pct`.

## CPU time

The 200 us of the ramp took 164 s of CPU in Icarus at the model's 20 ps step. The model now takes 5 ns steps
of linearly implicit Euler once the load has held still for 1 us, with its Jacobian kept for ten steps. On
the tt parameters the mode change then takes 4 s and gives 13.05 mV, against 13.09 mV and 220 s with 20 ps
steps throughout. The load-step figures are unchanged to the digits printed, because the 20 ps step runs
from each load edge until the load has held still for 1 us.

| Corner | Model | Transistors | Error | Time added to the bench |
|---|---|---|---|---|
| tt | 13.05 mV | 12.89 mV | 1.24 % | 34 s, of 83 s |
| ss_cold | 6.68 mV | 6.69 mV | 0.15 % | 60 s, of 122 s |
| ff_hot | 18.87 mV | 18.42 mV | 2.43 % | 26 s, of 67 s |

These figures are from `signoff sim signoff/dunrail.toml model --corner tt,ss_cold,ff_hot -j 2` on commit
ea1393b, with the core extracted and the pass cell, divider and output capacitor from the schematic, and the
same run on commit fc3a59a, where a coarse step ends as soon as the load moves, gave the same figures to the
digits shown. The times are wall-clock from the run folder of ea1393b, two corners at once. On fc3a59a the
machine was busier and every deck took three to five times as long. Of the added time, the two open-loop
decks take 8 to 15 s, the model 3 to 6 s, and the transistor run the rest, because it keeps the modeswitch
bench's 20 ns step so that its excursion is that bench's own (12.89 mV at tt and 18.42 mV at ff_hot in
both).

With the core from its schematic, the same bench at tt (`signoff sim` of a copy of the configuration with a
row on mode_switch_error_pct, `--schematic`, commit 00735c7) gave 6.07 mV from the model against 6.22 mV
from the transistors, 2.29 %. The excursion is about half that of the extracted core, which suggests that
part of the kick at the edge comes through the extracted wiring. The tables follow it in either view.
