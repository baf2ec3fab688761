# First stage: a switch in series with RD10 left M10's gate floating at ss and -40 C

The first version of the start-up sense held M10 off by opening RD10 with an NMOS switch (MKR, nfet_01v8,
W 2 L 0.15, gate on kick11b) and pulling icg10 to VSS with MKD while the kick ran. On the schematic, with
the divider's feed-forward capacitor and the start-up sense merged, the psrr bench at ss_cold gave 8.2 dB
at 100 kHz against the 22 dB row (`signoff sim signoff/dunrail.toml psrr --corner ss_cold --schematic`,
commit 5cfba53), and 3.9 dB with the core extracted. The line step in fast mode reached 20 % at ss_cold.

## Cause

MKR's source sits at icg10, about 0.68 V, and its gate at VIN. At 1.5 V, ss and -40 C that leaves 0.82 V
of gate drive against a threshold raised by 0.68 V of source-to-body voltage, so the switch is barely on.
icg10 then hangs on M10's 33 pF with no path to ICG that matters, and the small coupling of MKR's gate,
which rests at VIN, sets its ripple. In copies of the psrr deck at ss_cold (schematic, diagnosis only):

| Change | At 100 kHz | At 1 MHz |
|---|---|---|
| none | 8.2 dB | 13.5 dB |
| MKR replaced by 1 Ohm | 33.2 dB | 16.5 dB |
| MKR as nfet_01v8_lvt, W 4 L 0.5 | 27.6 dB | 15.3 dB |
| MKC narrowed to W 1 | 8.2 dB | 13.5 dB |

## Fix

Nothing is placed in M10's gate path. RD10 runs from ICG to icg10 as before, and the kick holds X at VIN
instead, through MXH (pfet_01v8_lvt, W 4 L 0.35, gate on kick11b), which sources more than M10 takes
through M9 in fast mode. When kick11 falls, MXH turns fully off, with its gate at VIN. The same bench then
gave 38.1, 33.2 and 47.2 dB at 100 kHz and 21.3, 16.5 and 24.8 dB at 1 MHz (tt, ss_cold, ff_hot,
schematic, commit 1949737), and the start-up peak bench kept every start within 19 mV (100 us ramp,
least load of each mode).

## MXH leaked into X when hot

MXH was first a pfet_01v8_lvt of W 4 L 0.35. Its off-state leakage into X at ff, 85 C lowered VOUT by 14 mV
in low-power mode at no load and steepened the load regulation, so that low-power mode at 1 mA gave 1.172 V
at ff_hot, 85 C and VIN 1.5 V, and the locked mismatch row missed there: 3.48 % on the worst of 30 seeds,
4.11 % as mean plus three sigma (whole sign-off of commit d237f1a, `CI=true bash .ci/run`, core
extracted). Without MXH the same deck gave 1.209 and 1.193 V (schematic, copy of the regulation deck,
diagnosis only). MXH is now a pfet_01v8 of W 20 L 0.5, with the same regulation figures as no MXH at all,
and it still holds X during the kick: the start-up peak bench gave 15 to 19 mV at the three corners
(schematic, 100 us ramp, least load). With the core redrawn, the regulation bench with 30 seeds at VIN 1.5 V
gave 2.37 % at worst and 2.53 % as mean plus three sigma, both at ss_cold in low-power mode (`signoff sim
signoff/dunrail.toml regulation --corner ff_hot,ss_cold,tt --at vdd=1.5 --samples 30`, core extracted).
