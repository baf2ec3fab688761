# Bias: supply ripple amplified into VOUT near 2.5 MHz

The supply-rejection curve of the whole sign-off run (fast mode, 10 mA, schematic) fell below 0 dB from about
1.4 to 4 MHz at tt and ff_hot, with -2.5 dB at 2.5 MHz. Ripple there reached VOUT larger than it was on VIN.

We traced it in AC runs of the psrr bench at tt with the outer loop opened at FB by a large inductor, and with
zero-volt sources in series with M6, M11, M9, M8, M10 and Cc:
- X followed VIN well, and MP's own output conductance put only about -25 dB of VIN onto VOUT. Neither was
  the cause.
- With the outer loop open, VOUT moved 11 dB more than VIN at 1.4 MHz, so the loop's peaking was not the
  cause either. The outer loop had 78 degrees at FB and 14 dB of gain at 1 MHz.
- The bias reference line ng followed VIN by 13 % above 5 MHz. Its 1 uA diode (MR1) cannot hold it against
  the gate capacitance of the start-up pull-ups MS2 to MS4, whose channels sit between VIN and ground. Every
  output mirror then swung with VIN. The source-to-gate voltage of the PMOS output mirrors (VIN less vb)
  carried 23 % of the ripple at 1.5 MHz.
- The ICG swing, about 230 uA per volt of VIN at 1.5 MHz, leaves A through M10 directly but reaches X through
  M12, the p11 diode and M11, about 25 degrees later. Cc integrates the difference, which is almost half of
  the swing, into VOUT.

Two NMOS capacitors of W 20 L 20 (6.8 pF) now hold ng to VSS. ng then follows VIN by 2.6 % at 2 MHz
(tt). The psrr bench gives, after the change (schematic, 2026-12-25):

| Corner | Least, 100 kHz to 10 MHz | At 1 MHz | At 100 kHz |
|---|---|---|---|
| tt | 8.5 dB (was -2.5) | 10.1 dB (was 3.1) | 30.9 dB (was 31.6) |
| ss_cold | 11.5 dB (was 6.6) | 16.3 dB (was 11.9) | 25.6 dB (was 25.9) |
| ff_hot | 8.2 dB (was -2.8) | 10.3 dB (was 4.0) | 34.0 dB (was 34.7) |

The stability rows moved by under 0.1 degree at tt and ss_cold, and the load step by under 0.5 mV.
