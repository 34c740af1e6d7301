# The split a at equal current

Written by `make split-sweep` (scripts/split_sweep.py): the step bench (20 uA to 2 mA and back, 1 us edges, 300 pF; the worse of 1.5 V and 1.8 V) and the ota bench (1.8 V) at tt, 27 C, on the schematic, for each split of hm_ota's FB-side load at equal current. Run on 2026-12-25, commit a375747.

| a | undershoot (mV) | overshoot (mV) | OTA gain, lowest for OUT 0.15 V to VIN - 0.45 V (dB) | OTA pull-down, FB 100 mV low (uA) | OTA current (uA) |
|---|---|---|---|---|---|
| 0.00 | 215.0 | 212.1 | 38.2 | 1.83 | 3.25 |
| 0.25 | 187.5 | 200.6 | 40.5 | 2.44 | 3.25 |
| 0.50 | 146.8 | 194.1 | 43.7 | 3.65 | 3.25 |
| 0.75 (the design) | 118.6 | 189.0 | 49.5 | 7.25 | 3.25 |
