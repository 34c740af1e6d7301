# The load boost's ratio

Written by `make boost-sweep` (scripts/boost_sweep.py): for each number of hm_ota's boost copy units (each sinks from PB a sixteenth of the sense current, which a finger of 1/2000 of the pass device's width carries; 0 is no boost), `signoff sim signoff/kanso_rail.toml iq|step|loop --corner tt,ss_cold,ff_hot,ss_hot,ff_cold --schematic --samples 0` on the netlists. Run on 2026-12-25, commit 96f5005. The triode Rz beside the rppd Rz follows the sense current at every ratio.

Each cell: the figure at tt (the worse of 1.5 and 1.8 V, and for the loop of 20 uA, 200 uA and 2 mA); then the worst over the five corners and where. The quiescent current is the row's (tt, 1.8 V, 20 uA); the ground current is the input current less the load at 2 mA.

| copies | quiescent, 20 uA (uA) | ground current, 2 mA (uA) | undershoot (mV) | overshoot (mV) | release dip (mV) | phase margin (deg) | gain margin (dB) |
|---|---|---|---|---|---|---|---|
| 0 | 4.79 | 6.2; 7.1 at ff_hot iload=2m vdd=1.8 | 140.9; 179.7 at ss_hot vdd=1.5 | 193.4; 230.3 at ss_hot vdd=1.5 | 95.3; 113.5 at ss_hot vdd=1.8 | 56.8; 53.0 at ff_hot iload=20u vdd=1.8 | 19.4; 17.0 at ff_cold iload=200u vdd=1.8 |
| 1 | 4.82 | 8.0; 9.1 at ff_hot iload=2m vdd=1.8 | 136.6; 175.8 at ss_hot vdd=1.5 | 175.2; 210.5 at ss_hot vdd=1.5 | 92.4; 111.0 at ss_hot vdd=1.8 | 56.7; 52.8 at ff_hot iload=20u vdd=1.8 | 17.5; 16.3 at ff_cold iload=200u vdd=1.8 |
| 2 (the design) | 4.84 | 9.8; 11.1 at ff_hot iload=2m vdd=1.8 | 133.3; 172.8 at ss_hot vdd=1.5 | 164.1; 197.2 at ss_hot vdd=1.5 | 92.7; 110.9 at ss_hot vdd=1.8 | 56.6; 52.6 at ff_hot iload=20u vdd=1.8 | 14.7; 13.8 at ff_cold iload=2m vdd=1.8 |
| 4 | 4.90 | 13.2; 15.1 at ff_hot iload=2m vdd=1.8 | 132.1; 170.3 at ss_hot vdd=1.5 | 148.0; 177.9 at ss_hot vdd=1.5 | 93.6; 111.5 at ss_hot vdd=1.8 | 56.3; 52.2 at ff_hot iload=20u vdd=1.8 | 11.4; 10.7 at ff_cold iload=2m vdd=1.8 |
