# The split a at equal current

Written by `make split-sweep` (scripts/split_sweep.py): the step bench (20 uA to 2 mA and back, 1 us edges, 300 pF; the worse of 1.5 V and 1.8 V) and the ota bench (1.8 V) at tt, 27 C, on the schematic, for each split of hm_ota's FB-side load at equal current. Run on 2026-12-25, commit 09c869e.

| a | undershoot (mV) | overshoot (mV) | OTA gain, lowest for OUT 0.15 V to VIN - 0.45 V (dB) | OTA pull-down, FB 100 mV low (uA) | OTA current (uA) |
|---|---|---|---|---|---|
| 0.00 | 243.4 | 189.1 | 38.2 | 1.83 | 3.39 |
| 0.25 | 223.4 | 190.0 | 40.5 | 2.44 | 3.39 |
| 0.50 | 187.8 | 195.8 | 43.7 | 3.65 | 3.39 |
| 0.75 (the design) | 130.8 | 190.7 | 49.5 | 7.25 | 3.39 |
