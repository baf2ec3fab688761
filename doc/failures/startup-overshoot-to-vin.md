# First stage: VOUT overshot to VIN at every start

The datasheet's start-up curve (startup plot deck, tt, extracted, commit 221d525) showed VOUT at VIN for
several microseconds whenever the regulator started, loaded by 120 kOhm. The same deck on the schematic
reproduced it on commit 13536aa (`signoff sim benches/plots.toml startup --corner tt --schematic`), with
VOUT peaking at 1.800 V after both the 10 us VIN ramp and EN.

## Cause

M10 and M11 carry the common-gate current, M10 out of A and M11 into X, and must match. When the bias
starts, icg10 follows ICG through RD10 within about 1 us, so M10 sinks four times ICG from A at once. The
p11 line carries about 90 pF of gate (M11 and M11D), and only M12's one ICG pulls it down, so it slews for
several microseconds (at tt, low-power mode, p11 left 1.8 V about 1 us after icg10 had settled and reached
its final 1.19 V 3 us later). Meanwhile M9 passed M10's current out of X, X fell to its floor, MP turned
fully on and VOUT went to VIN. With the loop saturated, VOUT rises at the imbalance of M10 and M11 over Cc,
and the pair can take back no more than its tail current, so any imbalance above the tail current carries
VOUT past 1.2 V. MPU's slow release in the pass cell holds X only in the first microseconds after EN, and
the bias at ss_cold starts later than that.

RD10 was added so that supply ripple and the mode ramp reach A as late as they reach X. That holds for
small changes; a start is a slew of p11, and no RC on icg10 follows a slew.

## Fix

M10 now turns on only after M11. A sense on p11 compares MSP, a tenth of an M11D unit, with MSN, a share
of ICG set at 0.9 of MSP's final current. While M11 is below that share, kick11 is high and:
- MKS joins MKC, a short device on ICG that sinks several times ICG, to M12, so p11 slews down in about
  1 us instead of several;
- MKR opens RD10 and MKD holds icg10 at VSS, so M10 sinks nothing from A.

When M11 reaches 90 %, kick11 falls, MKR closes and icg10 charges through RD10 as before. M11 then has
the last 10 % to go with p11's time constant while M10 rises with RD10's, so the two arrive together.

The sense is armed by the bias's KICK, which is high while the reference starts (at power-up and at each
enable), so it is armed before ICG flows. Armed only by ICG, it lost the race at ss_cold: sense11 sits at
VIN before the bias runs, and MSN's fraction of a microamp discharged it only after icg10 had risen, so
VOUT still reached 1.459 V after a 10 us VIN ramp. In operation MSP exceeds MSN, kick11 is low, and MKR
adds under a tenth of RD10's resistance. A lag of p11 behind ICG of more than 10 % (far beyond what the
mode ramp gives) would fire the kick again, which cuts M10 and lets X rise, so VOUT sags rather than
rises.

## Runs

The start-up peak bench (`benches/startup_peak.sp`) starts five regulators in one run: VIN ramps of 100 ns and
100 us, EN rising with VIN up, and a 10 us VIN ramp followed by a dip to 1.1 V and a return in 10 us, each
with a resistive load at one end of the mode's range. The figures below are VOUT's peak above 1.2 V, from
`signoff sim` of that bench on a copy of the regulator's configuration, on the schematic, commit bc0d9e6.

| Corner | Mode and load | 100 ns ramp | 10 us ramp | 100 us ramp | EN | Dip and return |
|---|---|---|---|---|---|---|
| tt | low-power, 10 uA | 17.6 mV | 41.4 mV | 12.6 mV | 15.1 mV | 176.8 mV |
| tt | low-power, 1 mA | below 1.2 V | 4.1 mV | below 1.2 V | below 1.2 V | 139.3 mV |
| tt | fast, 0.1 mA | 4.2 mV | 4.2 mV | 3.4 mV | 4.1 mV | 207.2 mV |
| tt | fast, 10 mA | below 1.2 V | below 1.2 V | below 1.2 V | below 1.2 V | 114.6 mV |
| ss_cold | low-power, 10 uA | 2.2 mV | 2.1 mV | 1.6 mV | 2.1 mV | 184.9 mV |
| ss_cold | low-power, 1 mA | below 1.2 V | below 1.2 V | below 1.2 V | below 1.2 V | 138.1 mV |
| ss_cold | fast, 0.1 mA | below 1.2 V | below 1.2 V | below 1.2 V | below 1.2 V | 160.8 mV |
| ss_cold | fast, 10 mA | below 1.2 V | below 1.2 V | below 1.2 V | below 1.2 V | 70.9 mV |
| ff_hot | low-power, 10 uA | 12.1 mV | 11.7 mV | 14.0 mV | 12.1 mV | 166.9 mV |
| ff_hot | low-power, 1 mA | below 1.2 V | below 1.2 V | below 1.2 V | below 1.2 V | 137.5 mV |
| ff_hot | fast, 0.1 mA | 12.1 mV | 12.0 mV | 11.5 mV | 11.7 mV | 150.1 mV |
| ff_hot | fast, 10 mA | below 1.2 V | below 1.2 V | below 1.2 V | below 1.2 V | 88.0 mV |

Before the fix the startup plot deck at tt peaked at 1.800 V after both starts, and a first version of the
sense, armed by ICG alone, still let VOUT reach 1.459 V after the 10 us ramp at ss_cold in low-power mode.
Every start now stays within the specification's 60 mV, and all but the 10 us ramp at tt in low-power mode
(41.4 mV) within the 36 mV target. The 1 ms ramp was not run. The mode-edge rows hold at 17.6 mV or less at tt
and ff_hot (modeswitch bench, schematic, same commit; worst at ff_hot, fast to low-power at 0.1 mA).

## Still open

A return of VIN from a dip to 1.1 V, back to vdd in 10 us with EN tied to VIN, still overshoots by 71 to
207 mV at every corner. The bias keeps running through the dip, so this is not the p11 lag. X sits at its
floor with MP fully on, and on the return only the pair's tail current lifts it (2 uA in low-power mode and
8 uA in fast mode), while ICG rises with VIN and M10 again runs ahead of M11 by a few percent. A comparator
on FB with a 23 mV offset that switched a copy of M11 onto X cut the peak to 34 mV at tt in low-power mode
(dip to 1.2 V, 10 uA), but it hunted and pulled VOUT down to 1.119 V, so it was not kept.
