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
