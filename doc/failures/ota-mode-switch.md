# First stage: VOUT jumped to VIN when the mode changed

The mode-switch bench (tt, 1 mA, MODE low to high) gave 599 mV, with VOUT at VIN for about 1 us.

The first stage then switched a fast part of every mirror onto its gate line, and tied the fast line to its
rail while off. When FASTB closed the switch of the M11 fast part, about 41 pF of gate at VIN was shared with
the p11 line, which only a 5 uA diode drives. p11 rose to 1.69 V, M11 stopped sourcing into X, M9 pulled X to
ground and MP turned fully on.

Three further faults showed on the way to a fix:
- With edges slowed to about 10 us, an NMOS switch and an NMOS pull-down on the replica's gate line were both
  on for microseconds and shorted VCN to ground (2 V of disturbance).
- With that line driven by an inverter run from VCN, the replica's current ramped early in the edge but its
  extra bottom units joined late, so VCN rose by 0.3 V (87 mV at VOUT).
- What remains is the delay of the p11 line against M10's: while the currents ramp, M11 lags M10 by the line's
  time constant, and the difference reaches VOUT as dI / (0.75 gm1).

The first stage now switches nothing. Its mirrors are fixed, the mode scales only the bias currents (M10 and
M11 keep their ratio to the one ICG reference), the replica takes a constant 2.5 uA from the bias, and the
bias currents ramp over about 10 us (FAST and FASTB starved at about 25 and 15 nA). The bench gives 36.8, 29.5
and 35.5 mV at tt, ss_cold and ff_hot.
