# kanso-rail

kanso-rail is a capless low-dropout regulator on IHP SG13G2 for an always-on 1.2 V domain. It takes
1.5 to 1.8 V, supplies 20 uA to 2 mA into the domain's 300 pF of cap_cmim, and holds from -20 to
100 C with no external capacitor. Its error amplifier is a hybrid-mode OTA: the FB-side NMOS load
of a current-mirror OTA is split, and a share a = 0.75 of it is gated from the REF-side load node.
At equal current that raises the DC gain and the pass-gate pull-down by about 1/(1 - a), which is
what holds the undershoot down when the domain wakes (docs/split-sweep.md). The OTA's pull-up gets a
6 uA boost once FB is about 40 mV above REF, which trims the overshoot on release, and a
feed-forward from the slope of VIN, so the gate can follow VIN when EN is tied to it.

Every block is transistors on the kit (sg13_hv devices on the input supply, rhigh divider, rppd
and cap_cmim in the compensation and soft-start). The bench supplies the 0.6 V reference and the
1 uA bias through real source impedances.

```
                 +------------------------- kanso_rail_core ---------------------------+
 VIN ------------+--+------------+-----------------+--------------------+               |
                 |  |            |                 |                    | source        |
 IBIAS ----------+->bias_mirror  |                 |               pass_device          |
                 |  | EN_I  PB   |                 |               W = 1000 um          |
 EN -------------+->enable_ss ---+-> hm_ota OUT ---+--- GATE --------> gate    drain --+-+-- VOUT
 VREF -----------+->  | REFF ------> REF   FB <--+   (pull-up when off)   |             |  |
                 |    +-- GATE pull-up         |              Cc 26 pF --+-- Rz 9.8k --+  |
                 |                             |                                       |  |
                 |                   FB_AMP <--+-- (joined in kanso_rail) -- FB_DIV <--+  |
                 |                                                   fb_divider        |  |
 GND ------------+-----------------------------------------------------------------------+
 On the bench only: 300 pF of cap_cmim and the load on VOUT.
```

| cell | ports | what it does |
|---|---|---|
| bias_mirror | VIN GND IBIAS EN_I PB | NMOS diode on the 1 uA bench current; a 0.5 uA leg makes PB for the OTA tail; off with EN_I low |
| hm_ota | VIN GND REF FB OUT PB | PMOS pair, 1 uA tail, split FB-side load (a = 0.75); OUT rises when FB rises above REF; a 6 uA pull-up boost once FB is about 40 mV above REF; a VIN-slope feed-forward into the pull-up mirror; about 3.4 uA |
| pass_device | VIN GATE VOUT | sg13_hv PMOS, 1000 um by 0.4 um in 100 fingers |
| fb_divider | VOUT FB GND | rhigh, 2 x 8 units of 75 kOhm with dummies; FB = VOUT / 2, 1 uA |
| enable_ss | VIN GND EN VREF REFF GATE EN_I | EN buffer, GATE pull-up when off, rppd and cap_cmim soft-start (tau 2.2 us) with a bottom-plate switch |
| kanso_rail_core | VIN VOUT GND EN VREF IBIAS FB_DIV FB_AMP | the cells above with Cc (four 6.5 pF cap_cmim units) and its 9.8 kOhm rppd zero resistor, feedback broken out for the loop bench |
| kanso_rail | VIN VOUT GND EN VREF IBIAS | the core with FB_DIV and FB_AMP joined: the cell to place |

## Results

All figures are from `.ci/run` (which calls `signoff run signoff/kanso_rail.toml`) on a fresh clone
at commit 6003c9a, 2026-12-25, on the schematic: every block as transistors with estimated wire
loads, no layout extracted yet. Each figure is the worst over the five locked corners (tt; ss_cold,
ff_hot with passives moving with the transistors; ss_hot, ff_cold with them crossed) and over the
supply, load and delay points of its row. The verdict was SIGNOFF OPEN, with every open item in
signoff/pending.

| row | limit | worst | where | status |
|---|---|---|---|---|
| quiescent | at most 12 uA | 5.98 uA | tt | met |
| quiescent_stretch (stretch) | at most 4 uA | 5.98 uA | tt | missed, gates nothing |
| vout_dc | 1.164 to 1.236 V | 1.2006 V | ff_hot, 1.5 V, 20 uA | met |
| vout_dc_mismatch (mean +- 3 sigma, 30 samples) | 1.164 to 1.236 V | 1.1872 to 1.2145 V | ss_hot, 1.5 V, 20 uA | met |
| dropout | at least 1.164 V | 1.2000 V | ss_hot, 1.5 V, 2 mA | met on the schematic; the extracted layout is pending |
| phase_margin | at least 45 deg | 51.8 deg | ff_hot, 1.8 V, 20 uA | met |
| undershoot | at most 300 mV | 172.2 mV | ss_hot, 1.5 V | met on the schematic; extracted layout pending |
| overshoot | at most 300 mV | 226.4 mV | ss_hot, 1.5 V | met on the schematic; extracted layout pending |
| undershoot_stretch (stretch) | at most 180 mV | 172.2 mV | ss_hot, 1.5 V | met |
| psrr_dc | at least 40 dB | 90.2 dB | ss_hot, 1.5 V, 1 mA | met |
| startup_settle | at most 20 us | 10.85 us | ss_cold, 1.5 V, 2 mA | met |
| startup_peak | at most 1.32 V | 1.2006 V | ff_hot, 1.5 V, 20 uA | met |
| function_tt | at most 3% | 0.045% | tt | met |
| function | at most 3% | 0.050% | ss_hot, 1.5 V | met |
| model_undershoot | at most 20% | none | | not built, pending |
| ota_sign (project, R1) | at least 1 | 1 | every corner | met |
| ota_gain (project, R10) | at least 60 dB | 44.8 dB | ss_hot | missed, pending (docs/design-notes.md) |
| softstart_tau (project, R8) | at most 3.5 us | 2.61 us | ss_cold | met |
| vref_off_current (project, R11) | at most 1 nA | 0.54 nA | ff_cold | met |
| gain_margin (project, R12) | at least 10 dB | 14.4 dB | ff_cold, 1.8 V, 2 mA | met |
| phase_margin_all (project, R12) | at least 45 deg | 51.8 deg | ff_hot, 1.8 V, 20 uA | met |
| latebias_peak (project, R9) | at most 1.32 V | 1.214 V | ff_hot, 20 uA, bias 10 us late | met |
| latebias_settle (project, R9) | at most 20 us | 10.15 us | ss_cold, 2 mA, bias 1 us late | met |
| ramp_peak (project, R16) | at most 1.32 V | 1.2053 V | ss_hot, 20 uA | met |
| ramp_settle (project, R16) | at most 20 us | 12.31 us | ss_hot, 20 uA | met |
| release_dip (project) | at most 300 mV | 148.8 mV | ss_cold, 1.8 V | met |

The project rows hold the plan's budgets and the design review's cases (docs/review.md). The
planted fault (tests/faults/wide_bias_leg.patch, a bias leg typed ten times too wide) was caught
by the quiescent row (42.0 uA against its 12 uA). The schematic budgets that leave room for the
extraction (undershoot 200 mV, overshoot 250 mV) hold with 28 mV and 24 mV to spare.

The split a at equal current, from `make split-sweep` at tt (commit 5bebaa0), is in docs/split-sweep.md:
going from a = 0 to the design's a = 0.75 takes the undershoot from 244 mV to 133 mV, while the
overshoot stays near 192 mV.

## Running it

The whole regulator at typical, every regulator bench once, printing its figures:

    make typical

The tests of the measurement code and benches:

    make test

Sign-off needs `signoff`, the project's sign-off tool, on PATH. `make signoff` runs
`signoff run` on every configuration in signoff/; only `SIGNOFF PASS` on its last line is signed
off, and `SIGNOFF OPEN` means that all that failed is listed in signoff/pending. `.ci/run` does all
of this from a fresh clone.

The drawn core and the project's own checks of it:

    make layout       # build/gds/kanso_rail_core.gds (not committed) and docs/layout.png
    make lvs-netlist  # build/lvs/kanso_rail_core.spice: the core and every leaf, for LVS
    make kit-rules    # LU.b, the wide-line spacing rules and the substrate ties on the GDS

Longer runs outside CI, whose results are committed: `make crossings` (docs/crossings.md) and
`make split-sweep` (docs/split-sweep.md).

Needed on the machine: ngspice 45 with OSDI, KLayout, Magic and netgen (which `signoff` calls for
DRC, LVS and extraction), the IHP SG13G2 kit under `$PDK_ROOT`, `signoff`, GNU make and Python 3.
The Makefile puts numpy, scipy, pytest, matplotlib and the klayout module in `.venv`.

## Layout of the repository

| folder | holds |
|---|---|
| netlist/ | one hand-written SPICE subcircuit a cell |
| layout/ | kanso_rail_core.py, the KLayout script that draws the core from the kit's PCells |
| benches/ | the ngspice decks, one a bench, and the shared bench sources |
| measure/ | the Python that turns bench tables into figures (post-processing of loop, step, startup, func), and the checks of the drawn GDS (kit_rules.py, substrate_ties.py) |
| scripts/ | `split_sweep.py` and `crossings.py`, the recorded runs outside CI |
| signoff/ | the configurations (kanso_rail.toml, the regulator; kanso_rail_core.toml, the drawn core), the locked limits copies and the pending list |
| crossings/ | the configuration of the crossings outside the locked corners, kept out of signoff/ so CI does not run it |
| tests/ | pytest cases, known-answer inputs in tests/cases/, planted faults in tests/faults/ |
| docs/ | design notes, the design review's table, the split sweep, the crossings, the ota_gain attempts, the layout plot |
