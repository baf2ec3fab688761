# Regulator: rejection at 100 kHz under 22 dB after the first stage was reworked for accuracy

The first stage and bias were reworked for accuracy from loop gain (a plain three-quarter divider, the M11
family in strong inversion at L 12, longer mirror loads, larger ICG units, Cc's bottom plate on VOUT), and
the mode edges were then slowed and preset. After that work the psrr bench (fast mode, 10 mA, schematic)
misses the specification's 22 dB at 100 kHz:

| Corner | At 100 kHz | At 1 MHz | Least, 100 kHz to 10 MHz |
|---|---|---|---|
| tt | 18.3 dB (was 30.3) | 11.2 dB (was 17.0) | 6.9 dB (was 13.4) |
| ss_cold | 22.3 dB (was 25.5) | 13.8 dB (was 18.6) | 12.4 dB (was 11.9) |
| ff_hot | 20.1 dB (was 33.3) | 11.3 dB (was 17.8) | 8.0 dB (was 13.4) |

The figures come from `signoff sim signoff/dunrail.toml psrr --corner CORNER` on 2026-12-25, before and
after the merge of that work.

## Trace

The bias lines carry about the same ripple as before at 100 kHz (ng 1.2 %, vp 1.9 %, vb 3.9 % of the ripple
on VIN at tt, against 1.3, 1.9 and 4.4 % before), but FB now moves 9.1 % of VIN against 2.1 % before. In a
copy of the netlist with ideal 1 nF capacitors holding vb and vf to VIN (diagnosis only), the bench gave
31.8 dB at 100 kHz at tt. The ripple therefore still enters through the output mirrors' currents, mainly ICG, and the
rework made the first stage about four times more sensitive to it. The likely path is the one named in the note on
supply ripple amplified into VOUT: the ICG swing leaves A through M10 at once but reaches X through M12, the
p11 diode and M11, whose gate area grew many times at L 12, so Cc integrates a larger difference.

## Status

Not mended. The path lies in the first stage and the output mirrors of the bias, which belong to the work on
accuracy. The bypass capacitors on ng and vb cannot hold vb at 100 kHz, where about 100 pF would be needed
against the 33 kOhm of the vb diode. The 100 kHz row is open until that work has a fix, and the 1 MHz
stretch row is missed again.
