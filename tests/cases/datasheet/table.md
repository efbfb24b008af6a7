| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Midband gain at 20 Hz | at least 39, at most 41 | 39.31 | dB | slow_cold | 39.31 | 40.53 | met |
| Model integrated noise against the transistors | at most 15 | 17.5 | % | slow_cold | 4.2 | 17.5 | missed |
| Time after a 1 ms supply ramp from which OUT stays within 60 mV of VDD/2 | at most 3 | 0.0061 | s | slow_cold offset=0.01 | 0.0049 | 0.0061 | met on the schematic |
