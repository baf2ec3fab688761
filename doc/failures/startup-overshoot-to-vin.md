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

X is now held at VIN until M11 runs. A sense on p11 compares MSP, a tenth of an M11D unit, with MSN, a share
of ICG set at 0.9 of MSP's final current. While M11 is below that share, kick11 is high and:
- MKS joins MKC, a short device on ICG that sinks several times ICG, to M12, so p11 slews down in about
  1 us instead of several;
- MXH holds X at VIN against the current that M10 takes through M9, so MP stays off.

When M11 reaches 90 %, kick11 falls and MXH turns fully off. The loop then starts from X at VIN, and the
pair's tail current brings X down, while M11 has its last 10 % to go with p11's time constant.

The first version held M10 off instead, with a switch in series with RD10 (MKR) and a pull-down on icg10
(MKD). At ss and -40 C that switch was barely on and left M10's gate floating, which cost most of the supply
rejection (see the note on the kick switch in RD10's path). MXH was first an lvt device whose leakage into X
cost low-power accuracy when hot, and is now a pfet_01v8 of W 20 L 0.5.

The sense is armed by the bias's KICK, which is high while the reference starts (at power-up and at each
enable), so it is armed before ICG flows. Armed only by ICG, it lost the race at ss_cold: sense11 sits at
VIN before the bias runs, and MSN's fraction of a microamp discharged it only after icg10 had risen, so
VOUT still reached 1.459 V after a 10 us VIN ramp. In operation MSP exceeds MSN, kick11 is low, and MXH's
gate rests at VIN. A lag of p11 behind ICG of more than 10 % (far beyond what the mode ramp gives) would
fire the kick again, which lifts X, so VOUT sags rather than rises.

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

## Still open: the return from a supply dip

A return of VIN from a dip to 1.1 V, back to vdd in 10 us with EN tied to VIN, still overshoots by 71 to
207 mV at every corner (table above). The bias keeps running through the dip, so this is not the p11 lag.

We traced it in a copy of the bench's deck that holds the dip's regulator alone, with inner nets saved (tt,
fast mode, 0.1 mA, schematic, commit 199ba3e). During the dip X sits at 0.158 V, 27 mV above A, so M9 is in
triode and X and A move as one node. That node carries the drains and overlap capacitance of M10 and M11
and Cc, and only the pair's tail current lifts it, less the few percent by which M10 runs ahead of M11 as
ICG follows VIN. The pair itself pulls X down until VOUT has passed 1.2 V. VOUT therefore follows VIN up to
1.393 V, and X has risen by only 23 mV when VOUT crosses 1.2 V.

| Attempt | Return, tt | Other corners | Outcome |
|---|---|---|---|
| 1. A comparator on FB with a 23 mV offset switching a copy of M11 onto X | 34 mV (low-power, 10 uA, dip to 1.2 V) | not run | hunted and pulled VOUT to 1.119 V; not kept |
| 2. A proportional clamp on X from the first stage's own mirrors (below) | 57.4, 44.4, 40.6, 27.2 mV | ss_cold 46.9, 29.4, 45.1 mV; ff_hot 64.1, 52.3, 52.1, 25.3 mV | cost 5.2 deg at ff_hot, low-power, 10 uA; taken back |
| 3. The p11 sense armed through the dip (diagnosis only, an ideal pulse) | 31.3 mV (low-power, 10 uA), 8.6 mV (fast, 0.1 mA) | not run | VOUT falls to 0 V in the dip; not built |

The figures of attempt 2 are in the order low-power at 10 uA and 1 mA, fast at 0.1 and 10 mA.

### Attempt 2: proportional clamp

MCA, four units of M4 on d2, copied the pair's FB side into a node where MCB, five units of M7 on n7, took
1.25 times the REF side. MCD, a diode on that node, carried only the excess, so nothing flowed while FB
stayed within about 8 mV of REF (weak inversion). MCE (two units) and the diode MCF then fed MCG, six
units sourcing into X, up to about five times ITAIL. Its runs were `signoff sim CONFIG startup_peak --corner
CORNER --schematic --at fast=0,1 --at full=0,1` on commit dfad808, with CONFIG a copy of
signoff/dunrail.toml that adds the bench. It also lowered the worst start at tt in low-power mode from 41.4
to 34.3 mV.

At ss_cold in fast mode at 10 mA the run was voided, because the 100 us ramp's regulator ends at 1.152 V,
60 us after the ramp. That regulator is at dropout there and starts about 10 us after VIN is up. The copy
of the deck without the clamp, with that regulator alone, ended at 1.157 V as well, while the bench on
commit 199ba3e ended at 1.186 V, so this start is sensitive to its timing and is not the clamp's alone. The
dip's return in that run peaked at 29.8 mV (55.6 mV on commit 199ba3e).

The stability bench (schematic, commit dfad808 against the same bench on commit 199ba3e) showed the cost:

| Corner | Mode and load | Phase margin without the clamp | With the clamp |
|---|---|---|---|
| tt | low-power, 10 uA | 52.6 deg | 50.1 deg |
| tt | low-power, 1 mA | 63.7 deg | 63.7 deg |
| tt | fast, 0.1 mA | 57.0 deg | 55.7 deg |
| tt | fast, 10 mA | 54.0 deg | 53.9 deg |
| ff_hot | low-power, 10 uA | 52.3 deg | 47.1 deg |
| ff_hot | fast, 0.1 mA | 54.2 deg | 51.7 deg |

With MCA or MCB alone in place and the clamp's output cut, the margin at ff_hot, low-power, 10 uA was 51.9
and 51.8 deg, so the gate load on d2 and n7 costs half a degree. The rest comes from the clamp conducting
at balance when hot: VOUT at the operating point was 0.8 mV lower (1.2113 against 1.2121 V), which is about
0.07 uA into X, and that current flows through three slow mirrors at a fraction of a microamp. The
extracted core loses a few degrees more, so 47.1 deg on the schematic leaves no room.

Variants tried in copies of the deck at tt (schematic, diagnosis only) showed no setting that clears both
modes. A dead zone of 1.5 (about 15 mV at FB) with 64 times ITAIL of output gave 46.6 mV in low-power mode,
but in fast mode the clamp and MP rang, with VOUT swinging between 0.92 and 1.26 V after the return. The
same dead zone with 11 or 21 times ITAIL gave 56 to 60 mV in low-power mode and 80 to 84 mV in fast mode. One
unit of sense on each side, which halves the gate load, gave 59 to 74 mV in low-power mode and 61 to 109
mV in fast mode, again with ringing at the higher gains. The output current the clamp needs grows as ITAIL
falls, while the gain at which it rings falls as ITAIL rises, so a clamp fed from ITAIL cannot serve both
modes.

### Attempt 3: the p11 sense armed through the dip

In the same copy of the deck at tt we added a second MSE on sense11, driven by an ideal pulse. Held from
the start of the dip to 84 us (VIN back near 1.4 V), the return peaked at 31.3 mV in low-power mode at 10 uA
and 8.6 mV in fast mode at 0.1 mA, and held to 90 us, 27.0 and 3.5 mV. But the sense cuts M10, X rises to
VIN and MP turns off, so VOUT falls to 0 V during the dip and the return is a restart. A pulse from 80 to
84 us only, on the return, gave 38.7 and 8.6 mV, but VOUT then fell to 0.27 V and 0 V before it restarted.
The bias's reference does not collapse at 1.1 V (ng moves by 5 mV), so KICK does not fire in the dip, and a
real version needs a supply detector of its own. Whether VOUT may drop to 0 V during a dip below the
input range is a question for the specification, so this was not built.

### Status

The return row stays missed with three attempts recorded. What remains is to take the imbalance out at its
source: ICG held against VIN in the bias, so that M10 and M11 stay matched while VIN returns, together with
a lift of X whose current does not scale with ITAIL.
