# Dunrail datasheet

Dunrail is a capless low-dropout regulator for the synthesizer and divider supply of a 2.4 GHz radio in
SKY130. It regulates 1.2 V from a 1.5 to 1.98 V input with 100 pF of on-chip MIM capacitance at the output.
A low-power mode serves loads up to 1 mA and a fast mode loads up to 10 mA.

Every figure here is a schematic figure from the whole `signoff run signoff/dunrail.toml` of 2026-12-25
unless another run is named. No part is drawn yet, and the real-number model is not built, so there are no
extracted or model figures.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VIN | supply | input, 1.5 to 1.98 V |
| VSS | supply | ground |
| VOUT | output | 1.2 V, 100 pF on chip, no external capacitor |
| REF | input | 0.9 V reference; draws no DC current |
| EN | input | CMOS level of the VIN domain; low turns the bias off and pulls the pass gate to VIN |
| MODE | input | CMOS level of the VIN domain; low selects low-power mode, high selects fast mode |

## Operation

The output is 1.2 V times 0.9 V over REF. The divider taps 0.7449 of VOUT, so with no load the output sits
about 0.7 % above 1.2 V and the load pulls it towards and past the nominal value.

MODE scales the bias currents of the first stage by five (tail) and six (common-gate branch), and turns on a
130 uA sink on VOUT that keeps the pass device's least current up in fast mode. FAST and FASTB change over
25 to 29 us (10 to 90 %, block bench `benches/block/bias_tb.sp` at tt), and the bias's fast gate line moves
from 5 to 13 us after MODE rises (modeswitch bench at tt), so the currents ramp over about 10 us and the loop
stays settled through the change. Loads of fast mode should wait for the ramp to end.

With EN low the bias is off, X is pulled to VIN and the output falls to 0 V through the divider. When EN
rises, the pass gate is let go over about 10 us, so VOUT rises without overshoot (start-up peak in the table).

## Characteristics

Worst figure of each corner: tt (1.8 V, 27 C), ss_cold (1.5 V, -40 C, high R and C), ff_hot (1.98 V, 85 C,
low R and C). Accuracy rows also run at 1.5 and 1.98 V and at -40 and 85 C at each corner.

| Parameter | Condition | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|---|
| Output error, low-power | load 0 to 1 mA, VIN and temperature ends | 2.47 % | 2.62 % | 2.23 % | 3 % |
| Output error, fast | load 0 to 10 mA, VIN and temperature ends | 1.70 % | 1.84 % | 1.57 % | 3 % |
| Output error with mismatch, low-power | 30 seeds at each VIN end | 2.68 % | | | 3 % |
| Output error with mismatch, fast | 30 seeds at each VIN end | 2.85 % | | | 3 % |
| Output error in dropout | fast, 10 mA, VIN 1.5 V | | 1.84 % | | 3 % |
| Phase margin, low-power | 10 uA, 0.1 mA, 1 mA | 52.2 deg | 45.9 deg | 49.0 deg | 45 deg |
| Phase margin, fast | 0.1 mA, 1 mA, 10 mA | 53.9 deg | 49.1 deg | 49.5 deg | 45 deg |
| Load step undershoot | fast, 1 to 9 mA in 100 ns | 52.4 mV | 57.7 mV | 56.4 mV | 200 mV |
| Load step settling to 1 % | fast, 1 to 9 mA in 100 ns | 131 ns | 172 ns | 117 ns | 1000 ns |
| Supply rejection at 100 kHz | fast, 10 mA | 31.6 dB | 25.9 dB | 34.7 dB | 22 dB |
| Supply rejection at 1 MHz | fast, 10 mA | 3.1 dB | 11.9 dB | 4.0 dB | 15 dB, stretch |
| Quiescent current, low-power | no load, divider included | 63.6 uA | | | 80 uA |
| Quiescent current, fast | no load, divider and bleed included | 386.4 uA | | | 400 uA |
| Mode change disturbance | low-power to fast at 1 mA | 40.2 mV | 31.1 mV | 38.4 mV | 60 mV |
| Start-up from EN | low-power, to within 3 % | 8.12 us | 9.05 us | 7.27 us | 50 us |
| Start-up peak of VOUT | low-power, 10 uA, no row | 1.224 V | 1.202 V | 1.224 V | |
| Bias start-up | core alone, 100 ns and 100 us VIN ramps | 1.32 us | 3.15 us | 3.90 us | 20 us |

The phase margin is the lower of two double-injection probes, one at FB and one at X, so that the local
loop through Cc, M9 and the pass device is judged as well as the outer loop.

## Curves

![VOUT through the system sequence at tt](plots/system.png)

Enable, low-power mode at 10 uA and 1 mA, fast mode at 1 mA, 10 mA and 0.1 mA, and back to low-power mode
(system bench, tt). The load edges of 100 ns run off the scale; the settled levels and both mode edges show.

![Load step](plots/loadstep.png)

![Loop gain at FB](plots/loopgain.png)

![Supply rejection](plots/psrr.png)

The curves are drawn by `make plots` from the run folders of the last whole sign-off run.

## Behaviour outside the rows

These were seen in the same run and are not limited by a row:
- Changing from fast to low-power mode at 0.1 mA dips VOUT by 59.9 mV at tt, 63.8 mV at ss_cold and 64.0 mV
  at ff_hot (system bench). The row covers the change to fast mode only.
- Load edges of 100 ns between 10 uA and 1 mA in low-power mode, and from 10 mA to 0.1 mA in fast mode,
  move VOUT by more than 100 mV; only the 1 to 9 mA step of fast mode is specified.
- Supply rejection falls below 0 dB between about 1.5 and 4 MHz at tt and ff_hot (lowest about -2.5 dB near
  2.5 MHz), so supply ripple there reaches the output amplified.
