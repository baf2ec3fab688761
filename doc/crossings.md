# Crossings

The locked corners put the slow process cold at the lowest input and the fast process hot at the highest.
Before the corners are closed, the shortest bench of each block is run once, outside CI, at the crossings
that the specification's ranges allow. Every figure here is from the schematic. No block is extracted in
these runs.

## Run

```
make crossings CROSSINGS_JOBS=7
```

The run was made on 2026-12-25 from 16:13 to 16:21 UTC, seven runs at a time, from a working tree whose
circuit and benches are those that commit 9ca4810 holds; that tree was committed after the run. The
circuit has not changed since: the leaf schematics were redrawn with the same devices, and the benches
now measure the same figures in ngspice itself. Each bench is judged by the locked rows and the project's row on the
least rejection. The target failed, because the core start-up row was missed at three crossings. An
earlier run of the same day, on an uncommitted tree before the M10 gate resistor and the bleed change,
also missed rejection at 100 kHz at six crossings and the fast-mode error at ff_hot_rc_high; both are
met now.

| Crossing | Process | VIN | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_hot_low | ss | 1.5 V | 85 C | high |
| ss_hot_high | ss | 1.98 V | 85 C | high |
| ff_cold_low | ff | 1.5 V | -40 C | low |
| ff_cold_high | ff | 1.98 V | -40 C | low |
| ff_hot_low | ff | 1.5 V | 85 C | low |
| ss_cold_rc_low | ss | 1.5 V | -40 C | low |
| ff_hot_rc_high | ff | 1.98 V | 85 C | high |

## Results

Missed figures are marked with an asterisk.

| Crossing | Core start-up (at most 20 us) | Phase margin, fast, 10 mA (at least 45 deg) | Phase margin, low-power, 1 mA (at least 45 deg) | Low-power error (at most 3 %) | Fast error (at most 3 %) |
|---|---|---|---|---|---|
| ss_hot_low | 6.42 us | 55.1 deg | 60.6 deg | 0.79 % | 0.59 % |
| ss_hot_high | 5.01 us | 51.8 deg | 62.1 deg | 1.14 % | 0.84 % |
| ff_cold_low | 5.80 us | 57.1 deg | 63.5 deg | 0.73 % | 0.63 % |
| ff_cold_high | 26.17 us * | 55.4 deg | 65.9 deg | 0.38 % | 0.34 % |
| ff_hot_low | 4.54 us | 64.2 deg | 72.2 deg | 0.73 % | 0.80 % |
| ss_cold_rc_low | 24.02 us * | 57.1 deg | 61.8 deg | 0.69 % | 0.66 % |
| ff_hot_rc_high | 26.36 us * | 52.6 deg | 63.6 deg | 1.30 % | 1.10 % |

| Crossing | Rejection at 100 kHz (at least 22 dB) | Rejection at 1 MHz (stretch, at least 15 dB) | Least, 100 kHz to 10 MHz (at least 0 dB) |
|---|---|---|---|
| ss_hot_low | 50.8 dB | 17.8 dB | 12.9 dB |
| ss_hot_high | 34.7 dB | 19.5 dB | 15.3 dB |
| ff_cold_low | 33.1 dB | 15.9 dB | 11.5 dB |
| ff_cold_high | 67.2 dB | 17.8 dB | 13.6 dB |
| ff_hot_low | 35.0 dB | 20.1 dB | 11.3 dB |
| ss_cold_rc_low | 27.3 dB | 14.3 dB * | 10.5 dB |
| ff_hot_rc_high | 34.4 dB | 21.2 dB | 15.3 dB |

The phase margin is the lower of the probes at FB and at X. The errors are the worst settled errors of the
regulation bench over its load steps in each mode, with no mismatch.

## Failures

- Core start-up, ff_cold_high and ff_hot_rc_high: the 100 ns ramp in low-power mode gives 26.2 and
  26.4 us. In the earlier run the supply current sat above the band for tens of microseconds (near 65 uA
  against 58 uA at ff_cold_high, an overshoot to 87 uA decaying over about 40 us at ff_hot_rc_high), which
  points at part of the fast bias left on after a fast VIN ramp. Not traced on this design.
- Core start-up, ss_cold_rc_low: the 100 us ramp in fast mode gives 24.0 us. The core starts near the end
  of the ramp and the fast currents then approach their value slowly, as in the note on the fast-mode start.
- Rejection at 1 MHz, ss_cold_rc_low: 14.3 dB against the 15 dB stretch row, which gates nothing.

The three start-up cases are not mended. Each stays listed in `signoff/pending` until it is mended and
kept as a row.

## Core start-up at the skewed corners

After the fix of the fast mirrors' gate line (see the note on the fast line's creep), the core start-up bench
was run once more, alone, at the eight corners of process sf and fs (both temperature ends at both input
limits) and at the three crossings that had missed before. The passives are high at -40 C and low at 85 C.
Every figure is from the schematic, on commit bc0d9e6, with the bench's window running 200 us past the
slow ramp. The four other crossings (ss_hot_low, ss_hot_high, ff_cold_low, ff_hot_low) were not rerun.

```
signoff sim benches/crossings.toml core_startup --corner sf_cold_low,sf_cold_high,sf_hot_low,sf_hot_high,\
  fs_cold_low,fs_cold_high,fs_hot_low,fs_hot_high,ff_cold_high,ff_hot_rc_high,ss_cold_rc_low \
  --schematic -j 2 --out build/signoff/crossings/core_startup
```

The run was made on 2026-12-26 from 00:08 to 00:40 UTC, 58 minutes of CPU. Each figure is the later of the ramps of its mode, from VIN
at 95 % to the last entry of the core's supply current into 10 % of its final value (0 when it never leaves
the band). The row is at most 20 us, and the target 15 us.

| Crossing | Process | VIN | Temperature | Low-power, 100 ns ramp | Low-power, 100 us ramp | Fast, 100 ns ramp | Fast, 100 us ramp | Figure |
|---|---|---|---|---|---|---|---|---|
| sf_cold_low | sf | 1.5 V | -40 C | 8.80 us | 9.02 us | 6.88 us | 12.40 us | 12.40 us |
| sf_cold_high | sf | 1.98 V | -40 C | 5.78 us | 0 | 3.77 us | 0 | 5.78 us |
| sf_hot_low | sf | 1.5 V | 85 C | 5.17 us | 0 | 4.13 us | 0 | 5.17 us |
| sf_hot_high | sf | 1.98 V | 85 C | 4.14 us | 0 | 2.94 us | 0 | 4.14 us |
| fs_cold_low | fs | 1.5 V | -40 C | 7.35 us | 2.47 us | 7.47 us | 6.04 us | 7.47 us |
| fs_cold_high | fs | 1.98 V | -40 C | 4.74 us | 0 | 2.97 us | 0 | 4.74 us |
| fs_hot_low | fs | 1.5 V | 85 C | 4.74 us | 0 | 4.10 us | 0 | 4.74 us |
| fs_hot_high | fs | 1.98 V | 85 C | 18.86 us * | 6.23 us | 2.56 us | 0 | 18.86 us * |
| ff_cold_high | ff | 1.98 V | -40 C | 3.97 us | 0 | 2.41 us | 0 | 3.97 us |
| ff_hot_rc_high | ff, R and C high | 1.98 V | 85 C | 30.70 us * | 23.17 us * | 2.70 us | 0 | 30.70 us * |
| ss_cold_rc_low | ss, R and C low | 1.5 V | -40 C | 7.26 us | 8.06 us | 7.45 us | 8.46 us | 8.46 us |

Figures over the 15 us target are marked with an asterisk; the two at ff_hot_rc_high also miss the 20 us row.

- ff_cold_high (26.2 us before) and ss_cold_rc_low (24.0 us before) now start within 9 us, and the slow fast
  mode start at sf, -40 C, 1.5 V (88.1 us on the schematic before the fix) within 12.4 us.
- ff_hot_rc_high misses in low-power mode, 30.7 us after the 100 ns ramp and 23.2 us after the 100 us ramp,
  and fs_hot_high gives 18.9 us after the 100 ns ramp. Both are hot at 1.98 V, where the earlier run saw the
  supply current start above its final value and decay into the band over tens of microseconds. Not traced.

## Trace of the hot start in low-power mode

We ran the bench's deck at ff_hot and at ff_hot_rc_high with only the 100 ns ramp in low-power mode and the
core started by hand, and saved the bias's inner nets (schematic, commit e047296, which holds the circuit
of commit 199ba3e). The locked corner ff_hot misses as well: the bench itself gave 25.4 us there (table
below).

| Time (ramp ends at 1.1 us) | Core's supply current, ff_hot | Running core, ff_hot | VIN less vf, ff_hot | Core's supply current, ff_hot_rc_high | Running core, ff_hot_rc_high |
|---|---|---|---|---|---|
| 2 us | 42.0 uA | 82.8 uA | 0.219 V | 26.5 uA | 70.0 uA |
| 6 us | 114.7 uA | 78.6 uA | 0.287 V | 94.2 uA | 60.1 uA |
| 16 us | 94.6 uA | 78.8 uA | 0.222 V | 81.1 uA | 60.3 uA |
| 26 us | 82.1 uA | 78.8 uA | 0.133 V | 66.9 uA | 60.3 uA |
| 36 us | 79.4 uA | 78.8 uA | 0.067 V | 62.0 uA | 60.3 uA |

The supply current rises to about 1.5 times its final value and decays into the band over 20 to 30 us,
as vf, the gate line of the fast mirrors (MO2, MO4 and MO5), creeps back to VIN. At power-up MG3 joins vf
to vb before FASTB has risen, which takes vf 0.22 to 0.29 V below VIN, and hot, at the fast process, that
leaves the fast mirrors well into weak inversion. MGU1 and MGU2 are meant to hold vf at VIN while the
reference starts, but they are armed by KICK, and at ff, 85 C the reference starts within the 100 ns ramp,
so KICK never rises above 13 mV. Only MG5's small current then brings vf back against CVF.

With MGU1's gate tied to VSS in a copy of the netlist (diagnosis only), vf stays within 33 mV of VIN and
the overshoot is gone, but the current then approaches its value from below and enters the band only
about 20 us into the run (66.8 uA at 16 us, 76.5 uA at 26 us, against 78.7 uA), so a second, slower
path remains. In that run ng settles within 2 us of the ramp, but vb, the gate line of the low-power
mirrors, starts 0.11 V above its final value (1.596 against 1.484 V at 2 us), because CVB couples it to VIN
during the ramp, and creeps down over about 30 us as MG1's few microamps discharge CVB. The fix needs a
power-up signal that lasts longer than KICK at the fast corner, to hold vf at VIN and to pull vb down;
it was not made.
fs_hot_high (18.9 us) is hot at 1.98 V too and is likely the same case, but was not traced.

## Core start-up at the temperature ends

`signoff sim CONFIG core_startup --corner CORNER --schematic --at temp=-40,85 -j 2`, with CONFIG a copy of
signoff/dunrail.toml, on commit e047296. Each figure is the later of the two ramps in each mode, and
the row is at most 20 us.

| Corner | Temperature | Low-power, 100 ns ramp | Low-power, 100 us ramp | Fast, 100 ns ramp | Fast, 100 us ramp | Figure |
|---|---|---|---|---|---|---|
| tt | -40 C | 5.57 us | 0 | 3.69 us | 0 | 5.57 us |
| tt | 85 C | 4.27 us | 0 | 3.33 us | 0 | 4.27 us |
| ss_cold | -40 C | 8.75 us | 9.98 us | 7.35 us | 8.84 us | 9.98 us |
| ss_cold | 85 C | 6.36 us | 0 | 4.81 us | 0 | 6.36 us |
| ff_hot | -40 C | 3.89 us | 0 | 2.36 us | 0 | 3.89 us |
| ff_hot | 85 C | 25.41 us * | 7.88 us | 2.32 us | 0 | 25.41 us * |

The miss at ff_hot, 85 C is the case traced above. It is the locked corner's own temperature, so the
locked start-up row misses at ff_hot on the schematic. The same bench at ff_hot on the circuit of commit
20c2042, before the fast line's change (MG3's body on vf, MGU1 and MGU2, KICK), gave 17.4 us in low-power
mode after the 100 ns ramp, so that change lengthened the hot start from 17.4 to 25.4 us. With only
MG3's body put back on VIN (diagnosis only, not kept) the bench gave 19.6 us at ff_hot, but at sf_cold_low
the fast mode then started in 84.3 us again (79.1 us after the 100 ns ramp), the case that the body on vf
mended. The hot start therefore needs its own fix, such as the longer power-up signal above.

## The hot start after MFH

MFH, which holds FASTB at VIN in low-power mode (see the note on the fast line's creep), mends the hot start
traced above. The core start-up bench was run again at the crossings that had missed or come closest, and at
the locked corner ff_hot, on the schematic, on commit 40ff834:

```
signoff sim benches/crossings.toml core_startup --corner sf_cold_low,ff_hot_rc_high,fs_hot_high --schematic -j 3
signoff sim signoff/dunrail.toml core_startup --corner ff_hot --schematic
```

| Corner | Low-power, 100 ns ramp | Low-power, 100 us ramp | Fast, 100 ns ramp | Fast, 100 us ramp | Figure |
|---|---|---|---|---|---|
| ff_hot | 2.35 us | 0 | 2.00 us | 0 | 2.35 us |
| ff_hot_rc_high | 2.60 us | 0 | 2.10 us | 0 | 2.60 us |
| fs_hot_high | 2.45 us | 0 | 2.10 us | 0 | 2.45 us |
| sf_cold_low | 7.33 us | 7.63 us | 5.94 us | 12.16 us | 12.16 us |

With these, every one of the fifteen crossings meets the 20 us row and the 15 us target on its latest run:
the three above on commit 40ff834, eight on commit bc0d9e6 (sf_cold_high, sf_hot_low, sf_hot_high,
fs_cold_low, fs_cold_high, fs_hot_low, ff_cold_high, ss_cold_rc_low) and four in the first crossings run
(ss_hot_low, ss_hot_high, ff_cold_low, ff_hot_low). None was rerun after MXH took the place of the switch in
RD10's path (see the note on the kick switch), and the older runs are of earlier circuits. The sign-off
corners with the core extracted are in the README.
