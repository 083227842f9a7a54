| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase margin, 10 kOhm \|\| 10 pF load | at least 45 | 57.2 | deg | ff_cold | 57.2 | 58.44 | met on the schematic |
| Offset magnitude after trim, each mismatch sample | at most 600 | 420 | uV | ff_cold sample 2 | 8.5 | 420 | met on the schematic |
| Supply current while regulating, typical | at most 2 | 1.7482 | mA | tt | 1.7482 | 1.7482 | met on the schematic |
| Model unity-gain bandwidth against the extracted core | at most 15 | 3.2 | % | ff_cold | 1.1 | 3.2 | met on the model |
| Self-checking calibration bench on the model, failures | at most 0 |  |  |  |  |  | not measured |
| Follower settling to 0.1% after a 0.25 to 0.35 V step | at most 200 | 38.75 | ns | ff_cold | 30.65 | 38.75 | met on the schematic (stretch) |
| Gain margin of the follower's loop, 10 kOhm \|\| 10 pF load | at least 6 | 8.56 | dB | ff_cold | 8.56 | 9.44 | met on the schematic |
| Least gain margin, 10 kOhm with no load capacitance and with 22 pF | at least 6 | 7.81 | dB | ff_cold cload=22p | 7.81 | 11.57 | met on the schematic |
