| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| fast mode, 1 to 9 mA with 100 ns edges | at most 200 | 91.046 | mV | ff_hot | 52.119 | 91.046 | met |
| psrr_1m_stretch | at least 15 | 16.204 | dB | ss_cold | 16.204 | 16.204 | met (stretch) |
| real-number model against the transistors, 1 to 9 mA step | at most 20 | 6.4213 | % | tt | 6.4213 | 6.4213 | met |
