| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| fast mode, 1 to 9 mA with 100 ns edges | at most 200 | 77.841 | mV | ff_hot | 71.469 | 77.841 | met |
| psrr_1m_stretch | at least 15 | 9.9312 | dB | ss_cold | 9.9312 | 9.9312 | missed (stretch) |
| real-number model against the transistors, 1 to 9 mA step | at most 20 | 6.4213 | % | tt | 6.4213 | 6.4213 | met |
| divider alone; \|FB / VOUT - 0.75\| / 0.75 | at most 0.5 | 0.12589 | % | tt sample 18 | 0.0041135 | 0.12589 | met |
