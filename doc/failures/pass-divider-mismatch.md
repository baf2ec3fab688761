# Divider units too small for the ratio budget

The first divider used four res_high_po units of W 1 um and L 45 um (45 um², 15.0 kOhm each). Thirty
mismatch seeds of `benches/block/divider_tb.sp` at tt (section tt_mm, VOUT 1.2 V from a source, FB open) gave a
standard deviation of 1.1 mV at VOUT, so 3.4 mV at 3 sigma against the 2 mV allowance.

The kit gives the resistor body 2.06 % of sheet mismatch over the square root of its area in um², plus a
smaller term for the heads. With one unit above FB and three below, VOUT moves by a quarter of the
difference between the two halves, which is about 1.1 mV at 45 um² before the heads are counted.

We raised each unit to W 2 um and L 91 um (182 um², 15.0 kOhm), with the dummies at the same size. The same
30 seeds now give 0.53 mV, so 1.6 mV at 3 sigma, and FB's bandwidth from the resistors' own capacitance falls
from 1.7 GHz to 430 MHz. The ratio was then 0.75 at tt, hh at -40 C and ll at 85 C. A short unit was later added to the top leg for a 0.7449 tap, and taken out again when the first stage got the gain to do without it.
