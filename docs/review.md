# Design review: findings and their closure

The plan was reviewed once before any circuit was drawn (R1 to R11), the first circuit once more
(R12 to R19), the drawn regulator with the plan beyond the specification once more (R20 to
R24), and the load boost and the power-up hold as built once more (R25 to R28); each finding
changed the plan. This table keeps each finding's failing case, its severity, the fix, and the test
or run that covers it, with its status today.
Figures are from the CI run's `signoff run` of signoff/kanso_rail.toml,
signoff/kanso_rail_core.toml and signoff/kanso_rail_placed.toml at commit e0b60a9, at the five
locked corners, 2026-12-26, on the drawn core's extraction unless the row says otherwise.

| id | failing case | severity | fix | test or run | status |
|---|---|---|---|---|---|
| R1 | tt, 1.8 V: with the reference on the + input the loop is positive and the output never regulates | serious | hm_ota's ports are REF and FB, and OUT rises when FB rises above REF | project row ota_sign (ota bench, `sign = 1` at all five corners); row function_tt | closed |
| R2 | the stability needs a Miller capacitor that the undershoot budget left out; undershoot near 0.33 V at ff_hot with a minimum pass device | serious | Cc in kanso_rail_core (now 26 pF with a 9.8 kOhm rppd zero resistor, R12 and R15); pass device six times its dropout minimum (gate swing 0.27 to 0.36 V) | row undershoot at five corners on the extraction (worst 164.7 mV, ss_hot); undershoot_mismatch (168.6 mV, 30 samples); `make split-sweep` at tt, docs/split-sweep.md | closed |
| R3 | tt, 1.8 V, release: overshoot 0.34 to 0.41 V with the plain 2 uA pull-up | serious | wider pass device; with the larger Cc of R15, a release boost in hm_ota (1.5 uA at rest since the halved rest bias, growing with the load boost) | row overshoot at five corners on the extraction (worst 247.3 mV, ss_hot, 1.8 V); project row release_dip (71.3 mV, ff_hot, 1.8 V) | closed |
| R4 | psrr with EN pulsed is 0 at the operating point and reports a false pass above 100 dB | serious | EN held at {vdd} as DC in op and AC benches; no figure outside 1.164 to 1.236 V; resistive light loads with the step on top in startup and func | every bench prints vout_v; tests/test_benches_off.py runs psrr and loop with EN low and sees no figure | closed |
| R5 | FB inside the six-port top cell, so a loop bench would rebuild the top by hand | serious | kanso_rail_core brings out FB_DIV and FB_AMP, kanso_rail joins them | loop bench probes kanso_rail_core with a Tian probe; tests/test_waveforms.py checks the probe's arithmetic on an ideal two-pole loop | closed |
| R6 | ss, 100 C, 1.5 V, 2 mA: a pass device sized cold gives about 1 V out | serious | ss_hot corner in the lock; pass device sized there (2 mA at 1.5 V with the gate at 0.68 V) | rows dropout and core_dropout on the extraction (1.1999 V at ss_cold) and psrr_dc (57.2 dB, ss_cold) | closed |
| R7 | passives always moved with the transistors, so the worst undershoot and start-up peaks were never run | serious | five corners with crossed passives (ss_hot, ff_cold) | every row at five corners; `make crossings` (docs/crossings.md, commit 17baafd): sf, fs, ff hot at 1.5 V, ss cold at 1.8 V, passives crossed against transistors and resistors against capacitors, with the startup and ramp benches as well, on the extraction: every row but ota_gain held (a circuit before the wake detector; not rerun) | closed |
| R8 | ss_cold, 2 mA: soft-start with rhigh takes 19 to 23 us against 20 | serious | rppd series resistor, tau 1.3 us nominal (2.4 pF since the wake detector; 3.2 pF with the power-up hold, R20) | project row softstart_tau (1.27 to 1.83 us from the EN edge on enable_ss's block bench, the hold let go at once, at most 3.5; in the regulator the hold waits first, and REFF reaches 63% 2.8 to 3.9 us after the EN edge, one-off); row startup_settle on the extraction, worst 10.61 us (ss_cold), which includes the power-up hold's wait for the bias (R25) and the start leg (R27) | closed |
| R9 | EN high with IBIAS 10 us late: the OTA wakes with FB at 0 and the output may pass 1.32 V | serious | none needed: the bench shows the gate held near VIN until the bias arrives and a normal start-up after it (docs/design-notes.md) | project rows latebias_peak and latebias_settle (bias 1 us and 10 us late, 20 uA and 2 mA, five corners, on the extraction: peak 1.2013 V, settled within 10.87 us); a one-off run with the pin open (design notes) | closed |
| R10 | a 40 dB OTA with the divider halving the loop gives 35 to 38 dB of PSRR | serious | split a = 0.75, long output devices, pass device near saturation at 1.5 V, 1 mA | row psrr_dc, 57.2 dB or more at five corners; project row ota_gain, 46.4 to 54.0 dB at OUT = 0.15 V (schematic) | the rejection is closed; the 60 dB budget at OUT = 0.15 V is out of reach after three recorded attempts (docs/attempts/ota_gain_1.md to _3.md, best 51.9 dB at ss_hot with a = 0.875), printed as unmet, while the gate stays above 0.58 V in regulation |
| R11 | power-down bridges a shared reference to ground through the soft-start resistor | lesser | bottom-plate switch on the soft-start capacitor, no switch in the VREF path | project row vref_off_current (func bench, 0.15 to 0.29 nA 35 to 40 us into power-down, at most 1); softstart bench 0.035 nA at most later on | closed |
| R12 | ff_cold, 1.8 V, 2 mA: gain shelf within 0 to -6 dB of unity above the Rz Cc zero; the first circuit measured 5.6 dB of gain margin while its first crossing read 83 deg | serious | the loop bench prints the gain margin and the phase margin at every unity crossing; Rz lowered to 9.8 kOhm | project rows gain_margin (at least 10 dB) and phase_margin_all (at least 45 deg) at five corners, 1.5 and 1.8 V, 20 uA, 200 uA and 2 mA, on the extraction: 16.0 dB (ff_cold, 1.8 V, 2 mA) and 84.0 deg (ff_hot, 1.8 V, 20 uA; at FB, with the wake detector's loop closed beside the break, R26); over 30 mismatch samples 15.0 dB and 79.5 deg; known-answer tests with three crossings of each kind, and of the nearest approach where the phase never passes -180 deg, in tests/test_waveforms.py | closed |
| R13 | DRC of the drawn core: each 9 pF Miller unit is 77.5 um square, over MIM.g's 5625 um2 and the PCell's 8 pF | serious | Cc in four units of 65.8 um square (6.5 pF), the same in the schematic and the layout | drc of kanso_rail_core: no error; lvs matches the four units | closed |
| R14 | `make test` without signoff or ngspice skipped the R4 test, a silent pass | serious | the tests that run signoff or ngspice fail when either is missing | tests/test_benches_off.py and the Tian probe test, run once with both taken off PATH: three failures | closed |
| R15 | ff_hot, 1.8 V, 20 uA: an Rz small enough for the shelf leaves about 34 deg | serious | Cc 26 pF with 9.8 kOhm, from a grid of Cc against Rz at the five corners; a release boost in hm_ota takes back the overshoot that the larger Cc costs | rows phase_margin, gain_margin, undershoot, overshoot on the extraction: 84.0 deg, 16.0 dB, 164.7 mV and 247.3 mV at the worst corners; the layout fault short_rz (Rz a tenth long) was caught by phase_margin at 37.4 deg until the wake detector, and is now caught by wake_undershoot at 194.6 mV (with it, an earlier circuit read 78.4 deg at FB and 47.7 deg at the pass gate on the schematic, docs/design-notes.md) | closed |
| R16 | ff_hot, 1.8 V, 20 uA, EN tied to VIN, VIN to 1.8 V in 10 us: the output follows VIN to 1.76 V | serious | a feed-forward from dVIN/dt into the OTA's pull-up mirror (no static current), and a release boost when FB is about 40 mV above REF (6 uA from PB, 0.15 uA more at rest) | project rows ramp_peak, ramp_settle and ramp_starts at ramps of 10, 20, 35, 50 and 200 us and 1 ms (R20) | closed; taken out with R20's hold, the feed-forward is back at 33 pF worth, since a 20 us ramp then rode to 1.36 V (ff_hot) |
| R17 | ff_hot, 1.8 V: a voltage bias-present detector never releases | lesser | no voltage detector is built: the power-up hold (R20) compares currents, a replica of the OTA's REF side against copies of a bench-bias leg, as the fix asks | rows latebias_peak and latebias_settle; the ramp rows of R20 | closed |
| R18 | LVS of the drawn core: eight wire-load capacitors in its schematic, counted twice in an extracted run | lesser | drawn cells lose their wire loads: kanso_rail_core and fb_divider carry none | lvs of kanso_rail_core matches; the regulator rows run on the extraction | closed |
| R19 | ss_hot: the model's pull-down read with FB 100 mV below REF is 6.6 uA against 8 uA saturated | lesser | the model bench (measure/model.py) reads Ipd and Ipu with 400 mV of input, where the current at 300 mV is 0.994 to 1.000 of it | locked row model_undershoot at five corners (worst 3.4%, ss_cold); the fault split_as_diode (pull-down halved in the schematic) was caught by it at 23.6 to 28.9% before the wake detector and no longer is (10.4 to 15.5%) | closed for the row; its fault is a listed miss in signoff/pending |
| R20 | ff_hot, 20 uA, EN tied to VIN, VIN to 1.8 V in 50 us: the output follows VIN until the OTA has headroom and peaks at 1.365 V; a UVLO's window would be under 50 mV and the OTA's own tail sees REFF = 0 | serious | enable_ss holds the regulator off until a replica of the OTA's REF side on VREF, needing 60 to 80 mV more headroom, passes half its current (power-up hold); an output clamp until the pass device conducts | project rows ramp_peak and ramp_settle at 10, 20, 35, 50 and 200 us and 1 ms, vdd 1.5 and 1.8 V, 20 uA and 2 mA, and startup_floor, five corners, on the extraction: peak 1.2675 V (ff_hot, 1.8 V, 20 uA, 200 us), settled within 18.79 us (ss_cold, 1.5 V, 20 uA, 10 us), floor -4.2 mV (ss_hot, 1.5 V, 20 uA) | closed for its rows; the hold's restarts on slow ramps are R25, closed; with the bias gone it clears only through a leakage device, slowly and slowest cold; a VIN dipping below the range and back in 1 us took the output to as much as 1.72 V (one-off runs, docs/design-notes.md) |
| R21 | tt, 20 uA: a 0.5 uA resting tail with a = 0.875 and 16 pull-down units puts the NFB pole near 1.7 times the crossover (about 25 deg) | serious | a = 0.75 and M_d = 8 kept, so (1 - a) / (M_d (1 + M_d)) is unchanged; the load boost adds to the tail; a pull-down boost keyed on FB below REF was tried and taken out (it switched too late, docs/design-notes.md); the tail stayed at 1 uA until the wake detector (R26) let it rest at 0.5 uA | NFB pole 19 to 21 times the FB-break 20 uA crossover at the 0.5 uA tail, 5.4 to 5.7 times the crossover of a probe at the pass gate (design notes, from the loop bench's operating point on the schematic); rows phase_margin and undershoot on the extraction: 84.0 deg (ff_hot, 1.8 V, 20 uA; 79.5 deg over 30 mismatch samples), 164.7 mV (ss_hot, 1.5 V; 168.6 mV over mismatch) | closed; the 4 uA stretch is met since the wake detector (3.83 uA at tt, R26) |
| R22 | ff_cold, 1.8 V, 2 mA with Gm boosted: the shelf beta Gm Rz rises, and a PMOS Rz gated from GATE never conducts | serious | tracking_rz: a triode PMOS beside Rz whose gate comes from a PMOS diode at VOUT carrying a copy of the sense current; a capped boost without it left 9.7 dB | project rows gain_margin and phase_margin_all at five corners, 20 uA, 200 uA and 2 mA, on the extraction: 16.0 dB (ff_cold, 1.8 V, 2 mA; 15.0 dB over mismatch), 84.0 deg (ff_hot, 1.8 V, 20 uA; 79.5 deg over 30 mismatch samples); ground_current 10.7 uA at most (ff_hot, 1.8 V, 2 mA; the fault wide_sense_finger is caught by it at 49.5 uA); `make boost-sweep` (docs/boost-sweep.md, on the netlists) | closed |
| R23 | ss_hot, 20 uA: a retention entry faster than I_load / C_L winds the gate up and the output dips to about 0.73 V against 0.85 V | serious | ret_level scales REFF to 0.75 of the reference by a switched rppd shunt (reference scaling; divider taps not built, design notes); on entry a 9.6 pF ramp capacitor joins REFF (4.9 us at typical, 0.061 V/us at the output at first, under 0.067 V/us), held at the VREF pin's level outside retention and joined only once a join timer has seen the regulator run about 12 us outside retention; the release boost held off in retention (hm_ota's BOOST_OFF) | schematic runs at ss_hot, ss_cold and tt, 1.5 V, 20 uA (design notes): with the shunt alone and the boost free the entry dipped to 0.8497 V at tt, with either fix no dip; project rows at five corners on the extraction, CI at e0b60a9: ret_entry_min 0.8990 V (no dip; ss_hot, 1.8 V, 2 mA), ret_entry_settle 19.14 us (ss_cold, 1.5 V, 20 uA), ret_exit_max 1.2015 V, ret_exit_settle 6.73 us, ret_startup_peak 0.9470 V, ret_startup_settle 8.97 us, ret_vout_dc 0.8990 to 0.9025 V (0.8841 to 0.9183 V over mismatch), ret_phase_margin 83.6 deg, ret_gain_margin 15.9 dB, ret_quiescent 3.58 uA, ret_function 0.430%, ret_model_level 0.018%; fault ret_clear_on_vin caught by ret_shift_static_high (21.6 uA) | closed; the level depends on the reference's source impedance (about 2.4% for 50 kOhm), and load steps in retention were not run |
| R24 | an abstract of the core ships FB_DIV and FB_AMP as pins, and the integrator's route between them closes the loop through the OTA's input | serious | kanso_rail drawn (layout/kanso_rail.py: the core and a Metal3 FB strap 2 um by 1.7 um, no FB pin) with its own configuration, signoff/kanso_rail_placed.toml, and LEF (`make lef`, layout/write_lef.py); the core redrawn closer with the retention parts, a goal of 50,000 um2 on its area | CI at e0b60a9: kanso_rail's drc, lvs (208 devices, seven ports; FB one net) and lef (size, each pin on its own net's metal, all metal covered) pass, placed_dropout 1.1999 V (ss_cold) on its extraction, SIGNOFF PASS; the core 49,121 um2 (goal met); `make kit-rules` clean on both GDS; the regulator's benches still open the loop on the core's extraction | closed |
| R25 | ff_hot, 2 mA, VIN to 1.5 V in 1 ms, EN tied to VIN: the output rises through 0.6 V six times, since in dropout the load boost lifts PB and with it the hold's references while the replica has no headroom to follow | serious | the release comparator's references from a leg of the bench bias at the PB leg's size, the replica still on PB, so the boost only widens the hysteresis; the comparator reads not ready while the bias is off | project row ramp_starts (at most 1) at 10, 20, 35, 50 and 200 us and 1 ms, 20 uA and 2 mA, 1.5 and 1.8 V, five corners, on the extraction: 1 at all 120 points, with the 20 us and 35 us ramps (7 points of 2 to 6 on the circuit of 663985e); a one-off run with the wake step 2 us after the release on the 1 ms ramp, one start at all ten points (docs/design-notes.md) | closed; each enable waits for PB to settle, and the start leg (R27) takes start-up back to 10.61 us (design notes) |
| R26 | ss_hot, 1.5 V, 20 uA to 2 mA at a 0.5 uA rest tail: a detector resting at nanoamps turns on after the lowest point | serious | a wake detector on VOUT (netlist/wake_detector.spice): 2 pF of cap_cmim into the source of a common-gate NMOS resting at 31 nA, its current mirrored 1:2 into hm_ota's NFB and multiplied by eight onto the gate, its resting injection taken back from NFB; budgeted by its turn-on (tenfold in 80 to 95 mV); the rest tail at 0.5 uA | project row wake_undershoot (at most 180 mV, five corners, 1.5 and 1.8 V, the short wake bench): 164.7 mV (ss_hot, 1.5 V), and its planted fault wake_gate_on_vb0 caught at 230.7 mV; undershoot_stretch 164.7 mV and quiescent_stretch 3.83 uA, both met; quiescent_mismatch 3.71 to 3.96 uA over 30 samples at tt; the curve of undershoot against quiescent current, `make wake-sweep` (docs/wake-sweep.md); a probe at the pass gate on the schematic, 54.9 deg at worst (design notes) | closed; the further aim, 3.5 uA with 150 mV, is not met |
| R27 | ss_cold, 1.5 V, 20 uA: halving the rest bias doubles each current-limited leg of the start, about 22 us against 20 | serious | a start leg in bias_mirror, 125 nA more onto PB, on while enable_ss's DONE_N is high (from each enable and hold release until the pass device conducts) or hm_ota's FB_LOW is (FB about 35 mV or more below REF); both low at the operating point | rows startup_settle 10.61 us, latebias_settle 10.87 us, ramp_settle 18.79 us, ramp_starts 1 at all 120 points and startup_floor -4.2 mV, five corners, on the extraction | closed |
| R28 | start-up at ss_cold with a TAIL-to-PB kick: the kick's charge leaves through PB's leg and the start takes about 22 us | serious | no TAIL kick is built: the wake detector's capacitor sits on a node of its own, the common gate's source, and touches no bias node | a VIN fall of 0.3 V in 1 us at 20 uA with and without the detector (copies of the wake deck on the schematic, ss_hot and ff_hot, 1.8 V, design notes): the output dipped to 1.076 V with it and 1.052 V without (ss_hot) | closed |
