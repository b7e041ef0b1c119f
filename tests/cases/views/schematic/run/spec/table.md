| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain span from lowest to highest control | at least 15 | 16.1 | dB | ss_hot | 16.1 | 17.9 | met on the schematic |
| Lowest gain at 1 MHz | at most 1 | -4.1 | dB | ss_hot | -5.02 | -4.1 | met on the schematic |
| Lowest gain at 1 MHz, mismatch | at most 1 | -3.9 | dB | tt sample 2 | -5.1 | -3.9 | met on the schematic |
| Settling to 1% after a lowest-to-highest gain step | at most 60 | 48.5 | ns | ss_hot | 27.3 | 48.5 | met on the schematic |
| Power from the 1.8 V supply and the reference current | at most 6 | 3.9029 | mW | tt | 3.9029 | 3.9029 | met on the schematic |
| Lowest swing at 1% THD over 0, 9 and 16 dB gain | at least 600 | 512 | mVpp | ss_hot | 512 | 561 | missed on the schematic (stretch) |
| Output common mode with its loop closed, at 1.71 and 1.89 V | at least 1.1, at most 1.2 | 1.179 | V | ff_cold vdd=1.89 | 1.132 | 1.179 | met on the schematic |
| 0 dB is reached with VC inside the pin range, mismatch at slow and hot | at least 0.9 | 1 |  | ss_hot, mean of 3 samples | 1 | 1 | met on the schematic |
| Settling to 1% after a gain step from VC = 0.75 V to VCM | at most 60 | 35.2 | ns | ss_hot | 19.8 | 35.2 | met on the schematic |
