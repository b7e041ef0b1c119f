| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain span from lowest to highest control | at least 15 |  | dB |  |  |  | not measured |
| Lowest gain at 1 MHz | at most 1 | -3.98 | dB | ss_hot | -4.93 | -3.98 | met on the schematic |
| Lowest gain at 1 MHz, mismatch | at most 1 | -3.8 | dB | tt sample 2 | -5 | -3.8 | met on the schematic |
| Settling to 1% after a lowest-to-highest gain step | at most 60 | 66.4 | ns | ss_hot | 33 | 66.4 | missed on the schematic |
| Power from the 1.8 V supply and the reference current | at most 6 | 3.9501 | mW | tt | 3.9501 | 3.9501 | met on the schematic |
| Lowest swing at 1% THD over 0, 9 and 16 dB gain | at least 600 | 498 | mVpp | ss_hot | 498 | 548 | missed on the schematic (stretch) |
| Output common mode with its loop closed, at 1.71 and 1.89 V | at least 1.1, at most 1.2 | 1.18 | V | ff_cold vdd=1.89 | 1.133 | 1.18 | met on the schematic |
| 0 dB is reached with VC inside the pin range, mismatch at slow and hot | at least 0.9 | 0.66667 |  | ss_hot, mean of 3 samples | 0.66667 | 0.66667 | missed on the schematic |
