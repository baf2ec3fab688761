# First stage: 11 mV of systematic error from the M12 leg

The same DC run (tt, low-power, 1 mA) left FB 11 mV below REF.

M12 copies the ICG diode to feed the M11 diode. Its drain sat at about 1.2 V while the ICG diode's sat at A's
level, about 0.2 V, so channel-length modulation made M12, and with it M11, about 3 % stronger than M10.
The excess flowed into X and the pair had to cancel it.

M12 now has its own copy of M9 in its drain (M9C3, gate VCN), as the other diode legs do, so every device of
the ICG family sits at A's level.
