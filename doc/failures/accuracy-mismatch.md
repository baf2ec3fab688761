# Regulator: the mismatch rows at 3.3 and 3.5 %

A whole sign-off run of the schematic gave 3.33 % (low-power) and 3.50 % (fast) on the mismatch rows, both on
one of 60 seeds at tt and VIN 1.5 V. An earlier draw of almost the same circuit had given 2.94 and 2.83 %,
so the design had no margin there.

At 27 C and 1.5 V the whole band sat low: -1.5 % to -2.3 % over load, because M11's output conductance
changes its current as X moves with the load and the pair must cancel the difference. At 1.98 V it sat
about 0.8 % higher. The worst seeds added about 1.1 %, mostly from the ICG reference legs (M10D against M12),
which reach I_cg four times over.

Two changes that were tried and taken back:
- M3 and M5 at L 2 um cut the line error by a third, but their mismatch in length against M4 moved the whole
  band 10 mV lower (worst nominal error 2.6 %).
- A 3 uA tail in low-power mode cut every error by a quarter, but took the low-power margin at 10 uA to
  44.4 degrees at tt and 42.1 at ff_hot.

The divider now taps 0.7449 of VOUT (a short wide unit in its top leg), so the output sits 0.7 % high with
no load and the load and line errors centre on 1.2 V. The same run then gave 2.68 and 2.85 %.

The divider is a plain three-quarter tap again. The offset hid a stage gain of about 20, and the rows are
now met through the first stage's gain and matching (note "First stage: too little gain and too much
mismatch for a plain divider").
