# Regulator: mean plus three sigma of the mismatch seeds near 3 % at ss_cold

The accuracy rows are now also held as the mean plus three standard deviations of the same 30 seeds, within
3 %. On the schematic, low-power mode at ss_cold and VIN 1.5 V comes closest (regulation bench, `signoff sim
signoff/dunrail.toml regulation --corner CORNER --schematic --samples 30 --at vdd=1.5,1.98`, commit fe2d349,
statistics of lp_dev_pct and fast_dev_pct over the seeds):

| Corner, VIN | Mode | Mean | Sigma | Mean + 3 sigma | Worst seed |
|---|---|---|---|---|---|
| ss_cold, 1.5 V | low-power | 0.93 % | 0.63 % | 2.83 % | 3.10 % |
| ss_cold, 1.5 V | fast | 0.86 % | 0.48 % | 2.30 % | 2.39 % |
| ss_cold, 1.98 V | low-power | 0.78 % | 0.45 % | 2.13 % | 2.41 % |
| ss_cold, 1.98 V | fast | 0.64 % | 0.36 % | 1.72 % | 1.86 % |
| tt, 1.5 V | low-power | 0.81 % | 0.45 % | 2.16 % | 2.38 % |
| tt, 1.5 V | fast | 0.69 % | 0.32 % | 1.65 % | 1.78 % |
| tt, 1.98 V | low-power | 0.85 % | 0.32 % | 1.80 % | 1.89 % |
| tt, 1.98 V | fast | 0.65 % | 0.25 % | 1.38 % | 1.41 % |
| ff_hot, 1.5 V | low-power | 1.06 % | 0.33 % | 2.05 % | 2.18 % |
| ff_hot, 1.5 V | fast | 0.94 % | 0.23 % | 1.63 % | 1.52 % |
| ff_hot, 1.98 V | low-power | 1.38 % | 0.32 % | 2.32 % | 1.93 % |
| ff_hot, 1.98 V | fast | 1.28 % | 0.27 % | 2.08 % | 1.72 % |

The worst point is low-power mode at 1 mA: VOUT has a sigma of 8.3 mV there and sits 9.5 mV low without
mismatch (1.1905 V). The systematic part comes from M11's output conductance. X sits at 0.50 V at 1 mA,
so M11 sees 0.24 V more source-drain voltage than its diode M11D and runs 0.7 % high, which the pair must
cancel with about 7 mV at its input.

## Where the spread comes from

We took each matched group's threshold spread from the kit's mismatch coefficients (nfet_01v8 3.36,
nfet_01v8_lvt 5.46, pfet_01v8_lvt 10.89 mV um over the square root of the area) and referred it to the input
with the group's gm over the pair's gm, both from the operating point at ss_cold, 1.5 V, low-power mode,
1 mA (schematic, commit fe2d349):

| Group | Input-referred sigma | Share of the variance |
|---|---|---|
| M11 against M11D (common-gate source into X) | 3.8 mV | 32 % |
| M12 against M10D (ICG into the M11 diode, times four) | 3.6 mV | 29 % |
| M10 against M10D (common-gate sink at A) | 2.8 mV | 18 % |
| M3 against M5 (pfet_01v8_lvt loads) | 2.0 mV | 9 % |
| M4 against M6 | 1.7 mV | 6 % |
| input pair M1, M2 | 1.2 mV | 3 % |
| M7 against M8 | 1.1 mV | 3 % |
| total | 6.7 mV, so 8.9 mV at VOUT | |

The sum agrees with the 8.3 mV sigma that the 30 seeds give. Four fifths of the variance is the
common-gate current family, whose error current lands on X and A at the pair's gm of about 20 uS. The
pair itself is 3 %. Twice its area would cut the total by under 1 %, and it cost 2 to 4 deg of margin (see
the note on the phase-margin target), so the pair keeps its size.

## What would move it

- More gm in the pair at full load. Half again the tail current took the line step from 6.1 to 4.0 % and
  would cut every term above except the pair's, but it cost 7 deg at light load.
- More area, or a lower gm over current, in the common-gate family (M10, M10D, M12, M11, M11D).
- Less output conductance at X from M11, which sets the systematic 0.8 %.

None of these was made here, because the common-gate family was being changed at the same time for the
start-up overshoot.
