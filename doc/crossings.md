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
