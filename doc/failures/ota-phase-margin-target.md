# First stage: 50 degrees at every load point not reached

The drawn core must keep 45 degrees, so we aimed at 50 degrees on the schematic. Three points stay just
under it (stability bench, schematic, 2026-12-25):

| Point | Margin |
|---|---|
| ss_cold, fast, 10 mA (probe at X) | 49.2 deg |
| ff_hot, fast, 0.1 mA | 49.5 deg |
| ff_hot, low-power, 10 uA | 49.9 deg |

The margin at full load is set by the loop through Cc and M9, which needs gm9/(Cc + CA) above its
crossover gm2 Cc/(CL C1). The margin at light load needs the main loop's gm1/Cc below gm2 Cc/(C1 CL).
Their product depends only on gm1/gm9 and on MP's gm at full against light load, so Cc and C1 trade one
end for the other, and only the common-gate current, a lower tail current or more bleed raise both.

Attempts, worst margin over the corners:
- Common-gate current 20 uA in low-power mode, Cc 3.0 pF: 44.9 deg at 1 mA (ss_cold), 46.3 at 10 uA.
- 30 uA, Cc 2.85 pF: 50.8 and 48.5 deg, but the worst seed of the accuracy rows rose to 3.6 % at ss_cold.
- Fast tail 8 uA instead of 10: +5 deg at 0.1 mA in fast mode, none at 10 mA.
- Twice the input pair area: -5.5 deg at 0.1 mA in fast mode, from the pole at FB.
- 15 % more bleed: +1.1 deg at 0.1 mA. A bleed in low-power mode gave +1.8 deg per 10 uA, more than the
  quiescent row allows.

The sizes kept (common-gate current 30 and 130 uA, tail 2 and 8 uA, Cc 2.8 pF, 120 uA of bleed) hold
quiescent current at 76 and 379 uA and the accuracy rows under 2.5 %.

## Feed-forward capacitor across the divider's top unit

A 2 pF cap_mim_m3_1 (CFF, 32 by 32 um) now sits across R1 of the divider, bottom plate on VOUT. With R1 it
puts a zero near 5 MHz, and with the pair's gate on FB a pole just above it, so FB keeps its three-quarter
tap through the loop's crossover. It carries no DC current, so the divider's ratio and the accuracy rows are
unchanged.

The least margin of the stability bench over the corners, from no load to the top load of each mode
(`signoff sim signoff/dunrail.toml stability --corner CORNER --schematic --at fast=0,1 --at
iload=0,10u,100u,1m,10m`, schematic, lower of the probes at FB and at X):

| Point | Before, commit 13536aa | CFF, commit fe2d349 |
|---|---|---|
| fast mode, no load, tt | 46.5 deg | 49.6 deg |
| fast mode, 0.1 mA, ff_hot | 49.7 deg | 54.2 deg |
| low-power mode, no load, tt | 45.3 deg | 47.2 deg |
| low-power mode, 10 uA, tt | 50.6 deg | 52.6 deg |
| low-power mode, 1 mA, ss_cold (at X) | 52.1 deg | 52.1 deg |
| fast mode, 10 mA, ss_cold (at X) | 49.1 deg | 49.0 deg |

On commit 4430a39 with CFF resized, 1 pF gave 46.2 deg in low-power mode with no load at tt, and 4 pF gave
47.2 deg at X in fast mode with no load, so 2 pF is kept. Commit fe2d349 also holds VCN with three capacitor units, which moved no margin by
more than 0.3 deg.

The loop through Cc, M9 and MP at full load gains nothing from CFF, and it still trades against the light
load through Cc (same command, with CFF, on commit 4430a39 with Cc resized):

| Cc | Low-power, no load, tt | Fast, 10 mA, ss_cold (at X) |
|---|---|---|
| 35 by 35 um | 43.4 deg | 52.7 deg |
| 37 by 37 um (kept) | 47.0 deg | 49.0 deg |
| 39 by 39 um | 50.5 deg | 45.7 deg |

Two uses of the freed margin were tried and taken back (same command, on commit 4430a39):
- Twice the input pair area (W 80, nf 8): 45.0 deg in low-power mode with no load at tt, 51.2 deg in fast
  mode at 0.1 mA at ff_hot. The pair is only 3 % of the offset variance (see the note on the accuracy
  statistic), so the area buys almost nothing.
- Half again the tail current (M0 in nine units): 39.7 deg in low-power mode with no load at tt.

The 50 deg target with the core extracted is therefore still not met at two points: the light load in
low-power mode (47.2 deg at tt on the schematic) and full load in fast mode at ss_cold (49.0 deg at X). Both
are set by the common-gate current and MP's gm range, which this change does not touch.
