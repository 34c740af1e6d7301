# kanso-rail

kanso-rail is a capless low-dropout regulator on IHP SG13G2 for an always-on 1.2 V domain. It takes
1.5 to 1.8 V, supplies 20 uA to 2 mA into the domain's 300 pF of cap_cmim, and holds from -20 to
100 C with no external capacitor. Its error amplifier is a hybrid-mode OTA: the FB-side NMOS load
of a current-mirror OTA is split, and a share a = 0.75 of it is gated from the REF-side load node.
At equal current that raises the DC gain and the pass-gate pull-down by about 1/(1 - a), which is
what holds the undershoot down when the domain wakes (docs/split-sweep.md). The OTA's bias follows
the load: a sense finger beside the pass device (1/2000 of its width) feeds a copy of the load
current into the OTA's PB, so its tail goes from 1 uA at rest to about 2 uA at 2 mA, and a triode
PMOS beside the zero resistor Rz, biased from the same sense current, lowers Rz as the OTA's Gm
rises. The OTA's pull-up gets a boost (3 uA at rest, more at heavy load) once FB is about 40 mV
above REF, which trims the overshoot on release. With EN tied to VIN, the regulator stays off until
a replica of the OTA's input side says that the loop has headroom, so the output does not follow
VIN up at any ramp rate.

Every block is transistors on the kit (sg13_hv devices on the input supply, rhigh divider, rppd
and cap_cmim in the compensation and soft-start). The bench supplies the 0.6 V reference and the
1 uA bias through real source impedances.

```
                 +------------------------- kanso_rail_core ---------------------------+
 VIN ------------+--+------------+-----------------+--------------------+               |
                 |  |            |                 |                    | source        |
 IBIAS ----------+->bias_mirror  |                 |               pass_device          |
                 |  | EN_I  PB <-+--- SENSE -------+-------------- W = 1000 um + sense  |
 EN -------------+->enable_ss ---+-> hm_ota OUT ---+--- GATE --------> gate    drain --+-+-- VOUT
 VREF -----------+->  | REFF ------> REF   FB <--+   (pull-up when off)   |             |  |
                 |    +-- GATE pull-up         |              Cc 26 pF --+-- Rz 9.8k --+  |
                 |                             |       triode PMOS beside Rz, on SENSE |  |
                 |                             |                                       |  |
                 |                   FB_AMP <--+-- (joined in kanso_rail) -- FB_DIV <--+  |
                 |                                                   fb_divider        |  |
 GND ------------+-----------------------------------------------------------------------+
 On the bench only: 300 pF of cap_cmim and the load on VOUT.
```

| cell | ports | what it does |
|---|---|---|
| bias_mirror | VIN GND IBIAS EN_I PB | NMOS diode on the 1 uA bench current; a 0.125 uA leg makes PB for the OTA tail (1:8); off with EN_I low (in the core, BIAS_EN: EN buffered, so the bias runs while the regulator is held off) |
| hm_ota | VIN GND REF FB OUT PB SENSE VREF READY_I | PMOS pair, 1 uA tail at rest, split FB-side load (a = 0.75); OUT rises when FB rises above REF; a sense diode on SENSE whose two copies add to PB (the load boost: about 2 uA of tail at 2 mA); REF-side branch at half current into a 1:2 PMOS mirror; a pull-up boost (3 uA at rest) once FB is about 40 mV above REF. A replica of the REF side gated from VREF, which needs 60 to 80 mV more headroom than the OTA, sends its current (62 nA) out on READY_I |
| pass_device | VIN GATE VOUT SENSE | sg13_hv PMOS, 1000 um by 0.4 um in 100 fingers, and a 0.5 um sense finger whose drain is SENSE |
| fb_divider | VOUT FB GND | rhigh, 2 x 8 units of 75 kOhm with dummies; FB = VOUT / 2, 1 uA |
| enable_ss | VIN GND EN VREF REFF GATE EN_I BIAS_EN IBIAS PB READY_I VOUT | EN buffer (BIAS_EN follows EN alone); holds the regulator off until READY_I passes half its current (power-up hold); GATE pull-up when off; rppd and cap_cmim soft-start (tau 1.7 us) with a bottom-plate switch; an output clamp from the hold until the pass device conducts |
| tracking_rz | VOUT CC_ZERO SENSE GND | a triode PMOS beside Rz whose gate follows the sense current, so Rz falls as the OTA's Gm rises |
| kanso_rail_core | VIN VOUT GND EN VREF IBIAS FB_DIV FB_AMP | the cells above with Cc (four 6.5 pF cap_cmim units) and its 9.8 kOhm rppd zero resistor, feedback broken out for the loop bench |
| kanso_rail | VIN VOUT GND EN VREF IBIAS | the core with FB_DIV and FB_AMP joined: the cell to place |

The core as drawn by layout/kanso_rail_core.py (`make layout`): the pass device at the left with its
VIN and VOUT straps, the four Cc units beside its gates, the divider and bias mirror at the right,
hm_ota and enable_ss below the routing channel.

![kanso_rail_core layout](docs/layout.png)

## The load boost, on the schematic

The load boost (the sense finger in pass_device, hm_ota's sense diode and its two copies onto PB,
the triode PMOS beside Rz) and the half-current REF-side branch are in the netlists, not yet in the
drawn core: layout/kanso_rail_core.py still draws the circuit of commit 76af8c8. So the figures
under Results below are of that circuit, and kanso_rail_core's LVS cannot match the netlists until
the layout follows. On the schematic, `signoff sim signoff/kanso_rail.toml BENCH --corner
tt,ss_cold,ff_hot,ss_hot,ff_cold --schematic -j 2` for iq, dc, dropout, loop, step, psrr, startup,
func, ota, ramp, latebias and softstart, the mismatch rows with their 30 samples, on the netlists of
commit 96f5005, 2026-12-25; "before" is the same command on the circuit of commit 47c74d2:

| row | limit (schematic budget) | before | with the boost | where |
|---|---|---|---|---|
| quiescent | at most 12 uA | 5.98 uA | 4.84 uA | tt |
| quiescent_stretch (stretch) | at most 4 uA | 5.98 uA | 4.84 uA, missed | tt |
| ground_current (project) | at most 15 uA | | 11.1 uA | ff_hot, 1.8 V, 2 mA |
| vout_dc | 1.164 to 1.236 V | | 1.2002 to 1.2006 V | |
| vout_dc_mismatch | 1.164 to 1.236 V | | 1.1894 to 1.2144 V | ss_hot, 1.5 V, 20 uA |
| dropout | at least 1.164 V | | 1.2002 V | ss_cold, 1.5 V, 2 mA |
| phase_margin, phase_margin_all | at least 45 deg (48) | 52.2 deg | 52.6 deg | ff_hot, 1.8 V, 20 uA |
| gain_margin | at least 10 dB (12) | 14.0 dB | 13.8 dB | ff_cold, 1.8 V, 2 mA |
| undershoot, undershoot_stretch | at most 300 mV (200), stretch 180 mV | 171.1 mV | 172.8 mV | ss_hot, 1.5 V |
| overshoot | at most 300 mV (250) | 225.2 mV | 197.2 mV | ss_hot, 1.5 V |
| release_dip | at most 300 mV | 145.9 mV (ss_cold, 1.8 V) | 110.9 mV | ss_hot, 1.8 V |
| undershoot_mismatch | at most 300 mV | | 179.0 mV | ss_hot, 1.5 V, sample 6 |
| phase_margin_mismatch | at least 45 deg | 50.5 deg | 50.1 deg | ff_hot, 1.8 V, 20 uA |
| gain_margin_mismatch | at least 10 dB | 13.2 dB | 13.1 dB | ff_cold, 1.8 V, 2 mA |
| psrr_dc | at least 40 dB | | 79.0 dB | ff_cold, 1.5 V, 1 mA |
| startup_settle, startup_peak | at most 20 us, 1.32 V | | 11.73 us, 1.2057 V | ss_cold, 1.5 V, 20 uA; ss_hot, 1.5 V, 20 uA |
| function_tt, function | at most 3% | | 0.049% | ss_hot, 1.5 V |
| vref_off_current | at most 1 nA | | 0.54 nA | ff_cold |
| ota_sign, ota_gain | at least 1, 60 dB | | 1, 45.0 dB (out of reach, as before) | ss_hot |
| ramp_peak, ramp_settle | at most 1.32 V, 20 us | | 1.2038 V, 14.30 us | ss_cold, 2 mA; ss_cold, 20 uA |
| latebias_peak, latebias_settle | at most 1.32 V, 20 us | | 1.2147 V, 11.68 us | ff_hot, 20 uA, 10 us late; ss_cold, 20 uA, 1 us late |
| softstart_tau | at most 3.5 us | | 2.61 us | ss_cold |

Not run on the schematic: model_undershoot (the model bench reads the extraction's wiring on GATE
and stops on the schematic, after its fits of hm_ota and pass_device, which run with the new ports).
The undershoot is set by the 1 uA resting tail, which the wake edge needs (docs/design-notes.md):
with the OTA's 1 uA output branch and 0.5 uA REF-side branch, the quiescent current cannot go much
under 4.7 uA, and the 4 uA stretch stays missed. The boost ratio, from no boost to four copies, is in
docs/boost-sweep.md (`make boost-sweep`).

## Results

All figures are from `.ci/run` (which calls `make test`, `make kit-rules` and `signoff run` on
signoff/kanso_rail.toml and signoff/kanso_rail_core.toml) on a fresh clone at commit 76af8c8,
2026-12-25; the CI runs at 300bcd3, e95defe and fd45250, after changes to docs, the split sweep and the
model bench's deck text only, gave the same figures. The regulator's benches simulate kanso_rail_core as drawn (layout/kanso_rail_core.py)
and extracted by Magic (capacitance only): "extracted" below. The block benches (ota, softstart)
simulate their leaf netlists: "schematic". Each figure is the worst over the five locked corners
(tt; ss_cold, ff_hot with passives moving with the transistors; ss_hot, ff_cold with them crossed)
and over the supply, load, delay and mismatch points of its row. Both verdicts were SIGNOFF OPEN,
with every open item in signoff/pending.

| row | limit | worst | where | from | status |
|---|---|---|---|---|---|
| quiescent | at most 12 uA | 5.98 uA | tt | extracted | met |
| quiescent_stretch (stretch) | at most 4 uA | 5.98 uA | tt | extracted | missed, gates nothing |
| vout_dc | 1.164 to 1.236 V | 1.2006 V | ff_hot, 1.5 V, 20 uA | extracted | met |
| vout_dc_mismatch (mean +- 3 sigma, 30 samples) | 1.164 to 1.236 V | 1.1846 to 1.2144 V | ss_hot, 1.5 V, 2 mA | extracted | met |
| dropout | at least 1.164 V | 1.2000 V | ss_hot, 1.5 V, 2 mA | extracted | met |
| core_dropout (kanso_rail_core) | at least 1.164 V | 1.2000 V | ss_hot, 1.5 V, 2 mA | extracted | met |
| phase_margin | at least 45 deg | 50.2 deg | ff_hot, 1.8 V, 20 uA | extracted | met |
| undershoot | at most 300 mV | 173.5 mV | ss_hot, 1.5 V | extracted | met |
| overshoot | at most 300 mV | 251.9 mV | ss_hot, 1.8 V | extracted | met |
| undershoot_stretch (stretch) | at most 180 mV | 173.5 mV | ss_hot, 1.5 V | extracted | met |
| psrr_dc | at least 40 dB | 89.6 dB | ss_hot, 1.5 V, 1 mA | extracted | met |
| startup_settle | at most 20 us | 10.91 us | ss_cold, 1.5 V, 2 mA | extracted | met |
| startup_peak | at most 1.32 V | 1.2006 V | ff_hot, 1.5 V, 20 uA | extracted | met |
| function_tt | at most 3% | 0.045% | tt | extracted | met |
| function | at most 3% | 0.050% | ss_hot, 1.5 V | extracted | met |
| model_undershoot | at most 20% | 5.7% | ff_hot, 1.8 V | model against extracted | met (run at 1b4e3d5, below) |
| model_overshoot (project) | at most 20% | 9.9% | ff_cold, 1.8 V | model against extracted | met (run at 1b4e3d5, below) |
| ota_sign (project, R1) | at least 1 | 1 | every corner | schematic | met |
| ota_gain (project, R10) | at least 60 dB | 44.8 dB | ss_hot | schematic | missed; out of reach after three recorded attempts (docs/attempts/) |
| softstart_tau (project, R8) | at most 3.5 us | 2.61 us | ss_cold | schematic | met |
| vref_off_current (project, R11) | at most 1 nA | 0.55 nA | ff_cold | extracted | met |
| gain_margin (project, R12) | at least 10 dB | 16.0 dB | ff_cold, 1.8 V, 200 uA | extracted | met |
| phase_margin_all (project, R12) | at least 45 deg | 50.2 deg | ff_hot, 1.8 V, 20 uA | extracted | met |
| latebias_peak (project, R9) | at most 1.32 V | 1.215 V | ss_hot, 20 uA, bias 10 us late | extracted | met |
| latebias_settle (project, R9) | at most 20 us | 10.22 us | ss_cold, 2 mA, bias 1 us late | extracted | met |
| ramp_peak (project, R16) | at most 1.32 V | 1.2052 V | ff_hot, 20 uA | extracted | met |
| ramp_settle (project, R16) | at most 20 us | 12.41 us | ss_hot, 20 uA | extracted | met |
| release_dip (project) | at most 300 mV | 170.6 mV | ss_cold, 1.8 V | extracted | met |
| undershoot_mismatch (project, 30 samples) | at most 300 mV | 180.3 mV | ss_hot, 1.5 V, sample 13 | extracted | met |
| phase_margin_mismatch (project, 30 samples) | at least 45 deg | 48.1 deg | ff_hot, 1.8 V, 20 uA, sample 1 | extracted | met |
| gain_margin_mismatch (project, 30 samples) | at least 10 dB | 16.7 dB | ff_cold, 1.8 V, 2 mA, sample 22 | extracted | met |

The two model rows are from `signoff sim signoff/kanso_rail.toml model --corner
tt,ss_cold,ff_hot,ss_hot,ff_cold -j 2` at commit 1b4e3d5, 2026-12-25, after the model's pull-up
became the mirror's with a lagged release boost (docs/design-notes.md); the CI run at 76af8c8, with
the plan's equation, gave 8.9% for model_undershoot (ff_cold) and an overshoot 24 to 35% low, which
no row judged then. On the schematic (`--schematic`, same run) the two rows read 8.5% and 13.2%,
both at ff_cold.

At 20 uA the extracted loop's phase comes within 0.3 to 2 deg of -180 deg without passing it; there
the gain margin is read at that nearest approach (32 to 34 dB), which is smaller than the true one
(docs/design-notes.md). The mismatch rows run at tt and at the corner where each figure is worst
without mismatch.

The drawn core (`signoff run signoff/kanso_rail_core.toml`, same run): no DRC error in the kit's
KLayout deck, an LVS match (Magic and netgen), 268.8 um by 236.2 um (63,473 um2), 1,444 fF of
extracted wiring. `make kit-rules`, the project's own measurement of the GDS, found no LU.b
violation (every point of N+ outside a well within 13.7 um of a substrate tie), no wide-line
spacing violation (nearest space beside a wide Metal1 line 0.85 um, beside a wide Metal2 to 5 line
0.40 um; no line reaches the 10 um or TopMetal2 rules), and all 16 substrate ties on the GND port's
metal net. signoff drops the figures of that measurement as a command bench (it reads no netlist),
so its rows stay open under 'tool:' reasons in signoff/pending and `make kit-rules` gates CI.

The three planted faults were caught: tests/faults/wide_bias_leg.patch (a bias leg ten times too
wide, in the schematic and the layout) by the quiescent row, 42.0 uA against 12 uA;
tests/faults/split_as_diode.patch (a split unit of hm_ota wired as a diode in the schematic) by
model_undershoot, 43.3% at ss_cold (44.6% with the model at 1b4e3d5, the model bench alone on a
patched copy); and tests/faults/short_rz.patch (Rz drawn 3.8 um long instead
of 38 um in the layout script) by the phase_margin row, 35.2 deg at ff_cold, 1.8 V, 20 uA. The schematic budgets that were to leave room
for the extraction (undershoot 200 mV, overshoot 250 mV) hold for the undershoot (173.5 mV) and
are passed by 1.9 mV for the overshoot on the extraction (251.9 mV, against the specification's
300 mV).

One-off crossings outside the lock (`make crossings`, docs/crossings.md, commit caf1f5c, on the
extracted core): sf and fs at 1.5 and 1.8 V, ff at 100 C and 1.5 V, ss at -20 C and 1.8 V, the
transistors crossed against the passives, and the resistors against the capacitors. Every row but
ota_gain held; the worst were an overshoot of 238.7 mV and an undershoot of 169.6 mV (ff, 100 C,
slow passives), a phase margin of 50.2 deg and a gain margin of 16.7 dB.

`signoff run --release` on the same commit (76af8c8): kanso_rail ends SIGNOFF OPEN, ota_gain being
its one open row and recorded as out of reach; kanso_rail_core ends SIGNOFF FAIL, because the seven
kit-rule rows that signoff cannot judge (their 'tool:' rows in signoff/pending) may not stand open
at a release. Neither is signed off.

The datasheet is docs/datasheet.md, its curves from `make datasheet` (docs/datasheet/curves.md), and
the model over load steps and edge times from `make model-sweeps` (docs/model-sweeps.md).

The power-up hold and the output clamp (docs/design-notes.md) are in the schematic only: the drawn
core does not have them yet, so the figures above are from the core before them. On the schematic
(`signoff sim signoff/kanso_rail.toml BENCH --corner tt,ss_cold,ff_hot,ss_hot,ff_cold --schematic
-j 2 --samples 0`, 2026-12-25) the ramp rows hold at 10 us, 50 us and 1 ms (1.237 V at most,
ff_hot, 1.8 V, 20 uA, 1 ms; settled within 18.5 us, ss_cold, 1.5 V, 2 mA, 10 us) and
startup_floor holds (-5.5 mV, ss_hot, 1.5 V, 20 uA). Until the layout follows, the core's LVS and
those rows on the extraction stand in signoff/pending.

Not run: wire resistance (the extraction is capacitance only); the kit's antenna and density rules (signoff
runs neither on this block); mismatch at the crossings; the VIN ramps and the start-up floor on the
extraction, whose core has no power-up hold yet.

The split a at equal current, from `make split-sweep` at tt on the schematic (commit 09c869e), is in
docs/split-sweep.md: going from a = 0 to the design's a = 0.75 takes the undershoot from 243 mV to
131 mV, while the overshoot stays between 189 and 196 mV.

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

The Verilog-A model, model/kanso_rail.va, and its command bench:

    make model        # build/model/kanso_rail.osdi (OpenVAF), which signoff/kanso_rail.toml loads
    signoff sim signoff/kanso_rail.toml model --corner tt   # with .venv/bin first on PATH (scipy)

The bench (measure/model.py) fits the model's parameters from hm_ota (with the wiring that the
extraction puts on its nets), pass_device and the passives at the corner, runs the step deck on the
model and on the extracted core (on the schematic with `--schematic`), and prints
undershoot_err_pct and overshoot_err_pct with both runs' step figures and every parameter. The
model also has a load-tracking tail, k = (I0 + Ipass / N) / I0 scaling the OTA's currents
(parameter ksense = 1/N), and a power-up hold that keeps it off until VIN passes vready; the bench
sets both to 0, today's circuit, which has neither.

Longer runs outside CI, whose results are committed: `make crossings` (docs/crossings.md),
`make model-sweeps` (docs/model-sweeps.md), `make datasheet` (docs/datasheet/), `make
split-sweep` (docs/split-sweep.md) and `make boost-sweep` (docs/boost-sweep.md).

Needed on the machine: ngspice 45 with OSDI, OpenVAF, KLayout, Magic and netgen (which `signoff` calls for
DRC, LVS and extraction), the IHP SG13G2 kit under `$PDK_ROOT`, `signoff`, GNU make and Python 3.
The Makefile puts numpy, scipy, pytest, matplotlib and the klayout module in `.venv`.

## Layout of the repository

| folder | holds |
|---|---|
| netlist/ | one hand-written SPICE subcircuit a cell |
| layout/ | kanso_rail_core.py, the KLayout script that draws the core from the kit's PCells |
| model/ | kanso_rail.va, the Verilog-A model of kanso_rail (continuous time, OpenVAF) |
| benches/ | the ngspice decks, one a bench, and the shared bench sources |
| measure/ | the Python that turns bench tables into figures (post-processing of loop, step, startup, func), the model bench (model.py), and the checks of the drawn GDS (kit_rules.py, substrate_ties.py) |
| scripts/ | `split_sweep.py`, `boost_sweep.py`, `crossings.py`, `model_sweeps.py` and `datasheet.py`, the recorded runs outside CI |
| signoff/ | the configurations (kanso_rail.toml, the regulator; kanso_rail_core.toml, the drawn core), the locked limits copies and the pending list |
| crossings/, sweeps/, datasheet/ | the configurations of the runs outside CI (crossings, model sweeps, datasheet curves), kept out of signoff/ so CI does not run them |
| tests/ | pytest cases, known-answer inputs in tests/cases/, planted faults in tests/faults/ |
| docs/ | the datasheet and its curves, design notes, the design review's table, the split sweep, the boost sweep, the crossings, the model sweeps, the ota_gain attempts, the layout plot |
