# Model: the fast-mode step undershoot 20.5 % under the transistors

The first cut of the real-number model took the pair's current at X as instantaneous. On the parameters of
the block simulations at tt (core extracted), it gave 56.8 mV on the 1 to 9 mA step, against 71.5 mV from
the transistors in the same run, an error of 20.5 % against the 20 % row.

Within the 100 ns edge the local loop through Cc and M9 moves X by only a few uA, because VOUT falls at
under 1 V/us. Most of the charge that takes X from its 1 mA level to its 9 mA level comes from the pair,
so the pair's delay sets much of the undershoot. The stage's AC from REF to the current at X showed that
delay: -4.9 degrees at 1 MHz and -42 degrees at 10 MHz in fast mode at tt, from the mirror poles and the
RC of the input (REF's 10 kOhm stands in for the divider's 11 kOhm at FB).

The model now passes the pair's current through a first-order lag, whose time constant is taken from the
phase of that AC at 1 MHz (13.6 ns in fast mode and 28.4 ns in low-power mode at tt). No parameter was
taken from the transistor step. The same run then gave 67.1 mV against 71.5 mV, 6.2 %.
