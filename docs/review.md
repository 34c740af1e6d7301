# Design review: findings and their closure

The plan was reviewed once before any circuit was drawn (R1 to R11), the first circuit once more
(R12 to R19), and the power-up at every VIN ramp after the core was drawn (R20); each finding
changed the plan. This table keeps each finding's failing case, its severity, the fix, and the test
or run that covers it, with its status today.
Figures are from the CI run's `signoff run` of signoff/kanso_rail.toml and
signoff/kanso_rail_core.toml at commit 76af8c8, at the five locked corners, 2026-12-25, on the
drawn core's extraction unless the row says otherwise.

| id | failing case | severity | fix | test or run | status |
|---|---|---|---|---|---|
| R1 | tt, 1.8 V: with the reference on the + input the loop is positive and the output never regulates | serious | hm_ota's ports are REF and FB, and OUT rises when FB rises above REF | project row ota_sign (ota bench, `sign = 1` at all five corners); row function_tt | closed |
| R2 | the stability needs a Miller capacitor that the undershoot budget left out; undershoot near 0.33 V at ff_hot with a minimum pass device | serious | Cc in kanso_rail_core (now 26 pF with a 9.8 kOhm rppd zero resistor, R12 and R15); pass device six times its dropout minimum (gate swing 0.27 to 0.36 V) | row undershoot at five corners on the extraction (worst 173.5 mV, ss_hot); undershoot_mismatch (180.3 mV, 30 samples); `make split-sweep` at tt, docs/split-sweep.md | closed |
| R3 | tt, 1.8 V, release: overshoot 0.34 to 0.41 V with the plain 2 uA pull-up | serious | wider pass device; with the larger Cc of R15, a release boost of 6 uA in hm_ota | row overshoot at five corners on the extraction (worst 251.9 mV, ss_hot, 1.8 V: 1.9 mV over the 250 mV schematic budget, 48 mV under the limit); project row release_dip (170.6 mV, ss_cold) | closed |
| R4 | psrr with EN pulsed is 0 at the operating point and reports a false pass above 100 dB | serious | EN held at {vdd} as DC in op and AC benches; no figure outside 1.164 to 1.236 V; resistive light loads with the step on top in startup and func | every bench prints vout_v; tests/test_benches_off.py runs psrr and loop with EN low and sees no figure | closed |
| R5 | FB inside the six-port top cell, so a loop bench would rebuild the top by hand | serious | kanso_rail_core brings out FB_DIV and FB_AMP, kanso_rail joins them | loop bench probes kanso_rail_core with a Tian probe; tests/test_waveforms.py checks the probe's arithmetic on an ideal two-pole loop | closed |
| R6 | ss, 100 C, 1.5 V, 2 mA: a pass device sized cold gives about 1 V out | serious | ss_hot corner in the lock; pass device sized there (2 mA at 1.5 V with the gate at 0.68 V) | rows dropout and core_dropout on the extraction (1.2000 V at ss_hot) and psrr_dc (89.6 dB) | closed |
| R7 | passives always moved with the transistors, so the worst undershoot and start-up peaks were never run | serious | five corners with crossed passives (ss_hot, ff_cold) | every row at five corners; `make crossings` (docs/crossings.md, commit caf1f5c): sf, fs, ff hot at 1.5 V, ss cold at 1.8 V, passives crossed against transistors and resistors against capacitors, on the extraction: every row but ota_gain held | closed |
| R8 | ss_cold, 2 mA: soft-start with rhigh takes 19 to 23 us against 20 | serious | rppd series resistor, tau 2.19 us nominal | project row softstart_tau (1.82 to 2.61 us on the schematic, at most 3.5); row startup_settle on the extraction, worst 10.9 us (ss_cold) | closed |
| R9 | EN high with IBIAS 10 us late: the OTA wakes with FB at 0 and the output may pass 1.32 V | serious | none needed: the bench shows the gate held near VIN until the bias arrives and a normal start-up after it (docs/design-notes.md) | project rows latebias_peak and latebias_settle (bias 1 us and 10 us late, 20 uA and 2 mA, five corners, on the extraction: peak 1.215 V, settled within 10.2 us); a one-off run with the pin open (design notes) | closed |
| R10 | a 40 dB OTA with the divider halving the loop gives 35 to 38 dB of PSRR | serious | split a = 0.75, long output devices, pass device near saturation at 1.5 V, 1 mA | row psrr_dc, 89.6 dB or more at five corners; project row ota_gain, 44.8 to 51.5 dB at OUT = 0.15 V (schematic) | the rejection is closed; the 60 dB budget at OUT = 0.15 V is out of reach after three recorded attempts (docs/attempts/ota_gain_1.md to _3.md, best 51.9 dB at ss_hot with a = 0.875), printed as unmet, while the gate stays above 0.58 V in regulation |
| R11 | power-down bridges a shared reference to ground through the soft-start resistor | lesser | bottom-plate switch on the soft-start capacitor, no switch in the VREF path | project row vref_off_current (func bench, 0.38 to 0.55 nA 35 to 40 us into power-down, at most 1); softstart bench 0.035 nA at most later on | closed |
| R12 | ff_cold, 1.8 V, 2 mA: gain shelf within 0 to -6 dB of unity above the Rz Cc zero; the first circuit measured 5.6 dB of gain margin while its first crossing read 83 deg | serious | the loop bench prints the gain margin and the phase margin at every unity crossing; Rz lowered to 9.8 kOhm | project rows gain_margin (at least 10 dB) and phase_margin_all (at least 45 deg) at five corners, 1.5 and 1.8 V, 20 uA, 200 uA and 2 mA, on the extraction: 16.0 dB (ff_cold, 1.8 V, 200 uA) and 50.2 deg (ff_hot, 1.8 V, 20 uA); over 30 mismatch samples 16.7 dB and 48.1 deg; known-answer tests with three crossings of each kind, and of the nearest approach where the phase never passes -180 deg, in tests/test_waveforms.py | closed |
| R13 | DRC of the drawn core: each 9 pF Miller unit is 77.5 um square, over MIM.g's 5625 um2 and the PCell's 8 pF | serious | Cc in four units of 65.8 um square (6.5 pF), the same in the schematic and the layout | drc of kanso_rail_core: no error; lvs matches the four units | closed |
| R14 | `make test` without signoff or ngspice skipped the R4 test, a silent pass | serious | the tests that run signoff or ngspice fail when either is missing | tests/test_benches_off.py and the Tian probe test, run once with both taken off PATH: three failures | closed |
| R15 | ff_hot, 1.8 V, 20 uA: an Rz small enough for the shelf leaves about 34 deg | serious | Cc 26 pF with 9.8 kOhm, from a grid of Cc against Rz at the five corners; a release boost in hm_ota takes back the overshoot that the larger Cc costs | rows phase_margin, gain_margin, undershoot, overshoot on the extraction: 50.2 deg, 16.0 dB, 173.5 mV and 251.9 mV at the worst corners; the layout fault short_rz (Rz a tenth long) is caught by phase_margin at 35.2 deg | closed |
| R16 | ff_hot, 1.8 V, 20 uA, EN tied to VIN, VIN to 1.8 V in 10 us: the output follows VIN to 1.76 V | serious | a feed-forward from dVIN/dt into the OTA's pull-up mirror (no static current), and a release boost when FB is about 40 mV above REF (6 uA from PB, 0.15 uA more at rest) | project rows ramp_peak and ramp_settle at five corners, 20 uA and 2 mA, on the extraction: peak 1.2052 V, settled within 12.4 us | closed for the 10 us ramp; a 50 us ramp peaked at 1.365 V in a one-off run on the schematic, which R20 takes up |
| R17 | ff_hot, 1.8 V: a voltage bias-present detector never releases | lesser | no detector is built (R9 needs none), so nothing can fail to release | rows latebias_peak and latebias_settle | closed, no detector |
| R18 | LVS of the drawn core: eight wire-load capacitors in its schematic, counted twice in an extracted run | lesser | drawn cells lose their wire loads: kanso_rail_core and fb_divider carry none | lvs of kanso_rail_core matches; the regulator rows run on the extraction | closed |
| R19 | ss_hot: the model's pull-down read with FB 100 mV below REF is 6.6 uA against 8 uA saturated | lesser | the model bench (measure/model.py) reads Ipd and Ipu with 400 mV of input, where the current at 300 mV is 0.994 to 1.000 of it | locked row model_undershoot at five corners (worst 8.9%, ff_cold); the fault split_as_diode (pull-down halved in the schematic) is caught by it at 34.6 to 43.3% over the five corners | closed |
| R20 | ff_hot, 20 uA, EN tied to VIN, VIN to 1.8 V in 50 us: the output follows VIN until the OTA has headroom and peaks at 1.365 V; a UVLO's window would be under 50 mV and the OTA's own tail sees REFF = 0 | serious | enable_ss holds the regulator off until a replica of the OTA's REF side on VREF, with about 50 mV less headroom, passes half its current (power-up hold); an output clamp until the pass device conducts; the feed-forward taken out | project rows ramp_peak and ramp_settle at 10 us, 50 us and 1 ms, vdd 1.5 and 1.8 V, 20 uA and 2 mA, and startup_floor, five corners, on the schematic (2026-12-25): peak 1.237 V, settled within 18.5 us, floor -5.5 mV | met on the schematic; the drawn core has no hold yet (signoff/pending) |
