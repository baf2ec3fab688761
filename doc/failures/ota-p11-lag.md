# First stage: the p11 line could not follow the bias ramp or the supply

The larger M11 family (30 units of W 30 L 12, about 90 pF on p11) broke the mode change and the supply
rejection. The mode-switch bench at tt gave 600 mV from low-power to fast at 1 mA and 2.03 V back, and
the psrr bench 18.1 dB at 100 kHz (tt), against 22 dB.

ICG reaches A through M10 directly, but X only through M12, the p11 diode and M11. With the large p11
capacitance the second path lagged by about 1 us in low-power mode. The bias currents ramped within
about 4 us, because MG3 switches vf onto vb over a narrow range of FASTB, so the lag left several uA at X
and drove MP fully on or off. Supply ripple took the same two paths.

Fixes, in the order they were made:
- FAST and FASTB got 1.4 and 2.7 pF of MOS capacitance, so the ramp takes tens of microseconds.
- vf is released through a starved pull-up (MG5, about 40 nA) into CVF, so the fast currents decay
  slowly where the p11 line is slowest.
- The bleed in the pass cell follows IBLEED directly instead of waiting for FAST. Gated by FAST, it came on
  about 100 us after the first-stage currents and left X near VIN at no load (+8 % at ff_hot).
- M10 takes ICG through RD10 (14 kOhm into its 33 pF), so both paths have about the same delay.

After these, mode changes at 1 mA moved VOUT by 6 to 15 mV at tt and ff_hot, and rejection at 100 kHz
was 28.6, 45.1 and 59.0 dB at ss_cold, tt and ff_hot (schematic, 2026-12-25).
