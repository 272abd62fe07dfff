| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Open-loop DC gain into 10 kOhm, lowest over outputs 0.1, 0.3 and 0.5 V | at least 55 | 61.2 | dB | ff | 61.2 | 80.023 | met on the schematic |
| Offset after the one-point production trim, 3 seeds | at most 600 | 480.25 | uV | tt sample 2 | 12.5 | 480.25 | met on the schematic |
| The core alone: supply current less the load current | at least 150, at most 450 | 160 | uA | ss_hot | 160 | 430 | met |
| Input-referred noise density at 10 kHz, from .noise | at most 40 | 41.7 | nV/rtHz | ss_hot | 35.1 | 41.7 | missed on the schematic (stretch) |
| Low-power mode: open-loop DC gain into 10 kOhm, lowest over outputs 0.1, 0.3 and 0.5 V | at least 55 | 58.3 | dB | ss_hot lp=1 | 58.3 | 72.5 | met on the schematic |
| Offset in low-power mode with the code that the trim recorded at full speed, 3 seeds | at most 1000 | 702.4 | uV | tt sample 2 | 35.75 | 702.4 | met on the schematic |
| LP raised and lowered while the follower runs at 0.3 V: largest excursion of OUT | at most 10 | 4.25 | mV | ss_hot | 1.5 | 4.25 | met on the schematic |
| Largest difference between the model's offset and the transistors' offset over all 64 trim codes, at typical | at most 150 |  | uV |  |  |  | not measured |
