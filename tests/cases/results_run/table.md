| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| fast mode, 1 to 9 mA with 100 ns edges | at most 200 | 77.841 | mV | ff_hot | 71.469 | 77.841 | met on the schematic |
| psrr_1m_stretch | at least 15 | 9.9312 | dB | ss_cold | 9.9312 | 9.9312 | missed on the schematic (stretch) |
| real-number model against the transistors, 1 to 9 mA step | at most 20 | 6.4213 | % | tt | 6.4213 | 6.4213 | met on the schematic |
| low-power quiescent current of the real-number model at 85 C | at most 80 | 78.125 | uA | tt temp=85 | 78.125 | 78.125 | met on the schematic |
