# kanso-rail

kanso-rail is a capless low-dropout regulator on IHP SG13G2 for an always-on 1.2 V domain. It takes
1.5 to 1.8 V, supplies 20 uA to 2 mA into the domain's 300 pF of cap_cmim, and holds from -20 to
100 C with no external capacitor. Its error amplifier is a hybrid-mode OTA: the FB-side NMOS load
of a current-mirror OTA is split, and a share a = 0.75 of it is gated from the REF-side load node.
At equal current that raises the DC gain and the pass-gate pull-down by about 1/(1 - a), which is
what holds the undershoot down when the domain wakes (docs/split-sweep.md). The OTA's bias follows
the load: a sense finger beside the pass device (1/2000 of its width) feeds a copy of the load
current into the OTA's PB, so its tail goes from 0.5 uA at rest to about 1.75 uA at 2 mA, and a
triode PMOS beside the zero resistor Rz, biased from the same sense current, lowers Rz as the OTA's
Gm rises. At rest the tail is too small to hold the wake edge alone, so a wake detector on VOUT
(a 2 pF capacitor into the source of a common-gate device resting at 31 nA) pulls the OTA's NFB up
while the output falls fast, and the pull-down multiplies that by eight onto the pass gate. A start
leg doubles the bias while the regulator starts and while FB is far below REF. The OTA's pull-up
gets a boost (1.5 uA at rest, more at heavy load) once FB is about 40 mV above REF, which trims the
overshoot on release. With EN tied to VIN, the regulator stays off until
a replica of the OTA's input side says that the loop has headroom, and a feed-forward from VIN's
slope lifts the pass gate with VIN while VIN still rises, so the output does not follow VIN up on
any VIN ramp run, from 1 us to 1 ms.

Every block is transistors on the kit (sg13_hv devices on the input supply, rhigh divider, rppd
and cap_cmim in the compensation and soft-start). The bench supplies the 0.6 V reference and the
1 uA bias through real source impedances.

```
                 +---------------------------- kanso_rail_core ------------------------------+
 VIN ------------+--+-------------+------------------+--------------------+                   |
                 |  |             |                  |                    | source            |
 IBIAS ----------+->bias_mirror   |                  |               pass_device              |
                 |  | BIAS_EN PB -+-> hm_ota <-- SENSE -------------- W = 1000 um + sense     |
                 |  ^ DONE_N FB_LOW    NFB ^ wake_detector on VOUT    |                       |
 EN -------------+->enable_ss <---+-- READY_I (replica on VREF)       |                       |
 VREF -----------+->  | REFF -------> REF  OUT ------+--- GATE ----------> gate    drain --+---+-- VOUT
                 |    | GATE pull-up, hold        FB <--+       Cc 26 pF --+-- Rz 9.8k --+ |   |
                 |    | VOUT clamp until the pass device conducts |  tracking_rz beside Rz | |   |
 RET ------------+->ret_level: REFF x 0.75 in retention           |  RET_H holds the       | |   |
                 |    on a ramp; RET latched to VIN               |  boost off             | |   |
                 |    |                      FB_AMP <---+-- (joined in kanso_rail) -- FB_DIV <-+
                 |    |                                                    fb_divider        |   |
 GND ------------+-----------------------------------------------------------------------------+
 On the bench only: 300 pF of cap_cmim and the load on VOUT.
```

| cell | ports | what it does |
|---|---|---|
| bias_mirror | VIN GND IBIAS EN_I START FB_LOW PB | NMOS diode on the 1 uA bench current; a 62 nA leg makes PB for the OTA tail (1:8); a start leg of twice its size while START (enable_ss's DONE_N: until the pass device conducts) or FB_LOW is high; off with EN_I low (in the core, BIAS_EN: EN buffered, so the bias runs while the regulator is held off) |
| hm_ota | VIN GND REF FB OUT PB SENSE VREF READY_I NFB FB_LOW BOOST_OFF | PMOS pair, 0.5 uA tail at rest, split FB-side load (a = 0.75) whose diode node NFB is a port for the wake detector; OUT rises when FB rises above REF; a sense diode on SENSE whose two copies add to PB (the load boost: about 1.75 uA of tail at 2 mA); REF-side branch at half current into a 1:2 PMOS mirror; a pull-up boost (1.5 uA at rest) once FB is about 40 mV above REF, held off while BOOST_OFF is high (in retention); FB_LOW high once FB is about 35 mV below REF. A replica of the REF side gated from VREF, which needs 60 to 80 mV more headroom than the OTA, sends its current (62 nA) out on READY_I. A supply-ramp feed-forward: 1.36 pF from VIN into a diode whose 12 copies the 1:2 mirror passes to OUT, about 33 pF times dVIN/dt of pull-up while VIN rises, nothing at rest |
| pass_device | VIN GATE VOUT SENSE | sg13_hv PMOS, 1000 um by 0.4 um in 100 fingers, and a 0.5 um sense finger whose drain is SENSE |
| fb_divider | VOUT FB GND | rhigh, 2 x 8 units of 75 kOhm with dummies; FB = VOUT / 2, 1 uA |
| enable_ss | VIN GND EN VREF REFF GATE EN_I BIAS_EN IBIAS READY_I VOUT DONE_N | EN buffer (BIAS_EN follows EN alone); holds the regulator off until READY_I passes a reference taken from IBIAS through a leg of its own, 31 nA, then 16 nA (power-up hold); GATE pull-up when off; rppd and cap_cmim soft-start (tau 1.3 us) with a bottom-plate switch; an output clamp from the hold until the pass device conducts (DONE_N low from then on) |
| wake_detector | VIN GND VOUT PB NFB | a 2 pF cap_cmim from VOUT into the source of a common-gate NMOS resting at 31 nA (a PB copy into two stacked diodes sets its gate); a fast fall of VOUT raises its current tenfold in 80 to 95 mV, and a 1:2 PMOS mirror puts it into NFB, its resting share taken back by two NMOS units; a rising VOUT turns it off. 0.14 uA at rest |
| tracking_rz | VOUT CC_ZERO SENSE GND | a triode PMOS beside Rz whose gate follows the sense current, so Rz falls as the OTA's Gm rises |
| ret_level | VIN GND VOUT RET VREF REFF EN_I RET_H RET_HB IBIAS | retention select: a latch on VIN set by RET (0 or VOUT from the domain) with no static current, cleared while off (RET_H, RET_HB its buffered outputs); in retention an rppd shunt of 26.4 soft-start units pulls REFF to 0.45 V through the soft-start resistor and the reference's 50 kOhm, and a 9.6 pF ramp capacitor, held at the VREF pin's level outside retention, joins REFF (4.9 us on entry) once a join timer (16 nA from IBIAS into 0.3 pF and a NAND latch) has seen the regulator run about 12 us outside retention |
| kanso_rail_core | VIN VOUT GND EN VREF IBIAS RET FB_DIV FB_AMP | the cells above with Cc (four 6.5 pF cap_cmim units) and its 9.8 kOhm rppd zero resistor, feedback broken out for the loop bench |
| kanso_rail | VIN VOUT GND EN VREF IBIAS RET | the core with FB_DIV and FB_AMP joined: the cell to place, drawn (layout/kanso_rail.py) with its LEF abstract |

The core as drawn by layout/kanso_rail_core.py (`make layout`): above the routing channel the pass
device at the left with its VIN and VOUT straps and the sense finger in its middle, hm_ota's
feed-forward capacitor over it (its Metal5 plate on VIN), the divider
(turned), the wake detector under its own 2 pF capacitor, and the bias mirror with its start leg;
under the channel's tracks one rppd array holds the soft-start string and the retention shunt and
precharge strings that match it; below the channel hm_ota (with the power-up replica beside its pair
and the FB-low comparator beside the release comparator) over tracking_rz and Rz, enable_ss under
the soft-start capacitor, and ret_level in two rows under both, its join timer's capacitor over its
NMOS row. The four Cc units stand over hm_ota and the channel, and the ramp capacitor's four units
over the channel, enable_ss and the bias mirror, where nothing uses Metal5 or TopMetal1.

![kanso_rail_core layout](docs/layout.png)

kanso_rail, the cell to place, is drawn by layout/kanso_rail.py from the core's GDS: the core placed
once, FB_DIV and FB_AMP joined by a Metal3 strap 2 um by 1.7 um across the 0.5 um between their
tracks' left ends, at the core's left edge, and every other port of the core labelled again in the
top cell on its Metal3 end there. FB has no pin, so the integrator never routes it. The
ports come from the core's labels, so a port the core gains is labelled with no edit. 273.12 um by
179.85 um (0.0491 mm2), the core's own outline. `make lef` writes its LEF abstract
(layout/write_lef.py): each port a PIN holding all the metal joined to its label, and OBS over all
other metal. signoff/kanso_rail_placed.toml checks DRC, LVS and the LEF of the placed cell, and the
row placed_dropout on its extraction.

## Power-up and the load boost

With EN tied to VIN, the commonest way the IP is wired, the OTA has no headroom until VIN is about
REF + VSG + VSD(tail), 1.1 to 1.45 V over the corners, while the pass device conducts from one
threshold. So the regulator counts as off (gate pulled up, soft-start discharged, output clamped)
until a replica of the OTA's REF side, gated from the VREF pin at four times the pair's current
density, carries half its current; then the soft-start runs as it does from EN. The replica needs 60
to 80 mV more headroom than the OTA, tracks it over the corners by construction, and draws 62 nA.
Its current is compared with copies of a leg of the bench bias, not with copies of PB: the replica
sits on PB, which carries the load boost, so the boost can only widen the hold's hysteresis. When
the copies were PB's, the boost lifted them in dropout after the release, while the replica, short
of headroom, could not follow, and on a 1 ms ramp the hold released and cleared up to six times
(ff_hot, 2 mA) before it held. The ramp bench now counts the output's rises through 0.6 V, and the
row ramp_starts holds them to one. EN low clears the hold, and so does the bias going away (then
slowly, through a leakage device). A dip of VIN clears it only if it takes the replica below a
quarter of its current: a dip that leaves VIN above that level keeps the hold set, so the regulator
stays on in dropout, and a dip well below the devices' thresholds may leave it set too, since the
comparator has no logic levels there (one-off runs in docs/design-notes.md, Brown-out). The hold
reads not ready while the bias is off, so each enable waits until PB has settled. The output clamp
stays on after the release until the pass device conducts, which keeps the gate's first fall from
pulling VOUT below ground through Cc.

Once the hold lets go on a ramp of about 12 to 50 us, VIN is still rising when the output reaches
1.2 V, and the gate must rise with it. Cc then takes Cc dVIN/dt (2.3 uA at 90 mV/us), more than the
OTA's pull-up at its 0.5 uA rest tail, and without help the output rode up with VIN to 1.36 V (20 us
ramp, ff_hot, 1.8 V, 20 uA). A feed-forward in hm_ota supplies that current from VIN's slope: a 1.36
pF capacitor from VIN into an NMOS diode, copied 12 times onto the PMOS mirror's diode, so the
mirror pulls the gate up by about 33 pF times dVIN/dt while VIN rises and by nothing at rest. Its
diode conducts only after 0.6 to 0.9 V of VIN, while the regulator is still held off, and after a
ramp its node discharges slowly, which leaves the output about 1.5 mV low 50 us after the ramp's
end. The ramp rows run ramps of 10, 20, 35, 50 and 200 us and 1 ms; a sweep from 10 us to 1 ms at tt
and ff_hot, before and after the feed-forward, and one-off ramps of 1 to 5 us are in
docs/design-notes.md. On a VIN ramp the soft-start capacitor is only partly discharged while the
regulator is held off (the discharge switch's gate has only VIN), so REFF starts from about 0.24 V
(20 us ramp, ff_hot).

The load boost scales the OTA with the load. A 0.5 um finger in the pass array carries 1/1400 to
1/1800 of the load into hm_ota's sense diode, whose copies add to PB, so the tail goes from 0.5 uA
at rest to about 1.75 uA at 2 mA. Above the Rz Cc zero the loop gain sits on a shelf of beta Gm Rz, so a
triode PMOS beside Rz, whose gate follows the same sense current from a diode at VOUT, lowers Rz as
Gm rises and holds the gain margin at 2 mA. The boost ratio, from no boost to four copies, is in
docs/boost-sweep.md (`make boost-sweep`, on the netlists).

## The wake edge at a 0.5 uA rest tail

The domain's wake is a 20 uA to 2 mA step in 1 us, and the output is lowest 0.4 us into it, before
the load boost has moved the tail (its nodes run at nanoamps at 20 uA). At a 0.5 uA rest tail the
OTA alone pulls the gate down with at most 4 uA, and the undershoot at ss_hot, 1.5 V reads 215 mV
on the schematic. The wake detector acts on the output itself: a 2 pF capacitor from VOUT to the
source of a common-gate NMOS resting at 31 nA, so a fall of dV multiplies its current by
exp(dV / n U_T), tenfold in 80 to 95 mV; a 1:2 PMOS mirror puts it into hm_ota's NFB, which the
pull-down multiplies by eight onto the pass gate. Its resting injection is taken back from NFB by
two NMOS units, so the output's DC level does not see it, and a rising output turns it off. It
draws 0.14 uA. A start leg, a second PB leg of twice the first's current, switched on from the
enable (and each hold release) until the pass device conducts and whenever FB is about 35 mV or
more below REF, keeps start-up and the VIN ramps inside 20 us at the halved bias (10.61 us and
18.79 us at worst, extracted, CI at e0b60a9). The trade between the rest tail and the
undershoot, with and without the detector, is in docs/wake-sweep.md (`make wake-sweep`, on the
netlists): only the 0.5 uA tail with the detector meets both stretch rows, 4 uA and 180 mV.

## Retention level

RET, logic from the domain itself (0 or VOUT), selects 0.9 V for retention, where the domain's
registers and timer leak less. ret_level latches it to VIN with no static current in either state:
two NMOS, one gated by RET and one gated by VOUT with its source on RET, against a latch of long
PMOS, which switch with VOUT at 0.873 V (the window's low end) at ss_cold. In retention a switched
rppd shunt of 26.4 soft-start units pulls REFF to 0.75 of the VREF pin's level through the
soft-start resistor (8 units) and the reference's source; the ratio holds by matching over process
and temperature, and the level is set for the bench's 50 kOhm source (about +2.4% at 0 Ohm and
-2.3% at 100 kOhm; the divider-tap way was not built, docs/design-notes.md). At 20 uA the output
can fall no faster than 0.067 V/us into 300 pF, so the level moves on a ramp (design review R23):
a 9.6 pF ramp capacitor joins REFF, 4.9 us with the shunt, and the pull-up's release boost is held
off in retention, so the gate never runs up to VIN. The capacitor waits at the VREF pin's level
outside retention, so it draws nothing from VREF at an enable and joins with no step; it joins only
once a timer (16 nA from IBIAS into 0.3 pF) has seen the regulator run about 12 us outside
retention. After an enable with RET high (RET rises with VOUT, as the domain drives it), the shunt
acts alone and the output rises straight to 0.9 V. EN low turns the regulator off whatever RET is.
In retention the regulator draws 3.58 uA at tt (3.83 uA at 1.2 V) and VREF carries 0.28 uA.

## Results

All figures are from `.ci/run` (which calls `make test`, `make typical`, `make kit-rules` and
`signoff run` on signoff/kanso_rail.toml, signoff/kanso_rail_core.toml and
signoff/kanso_rail_placed.toml) on a fresh clone with an empty HOME at commit e0b60a9, 2026-12-26,
in 39 min 20 s on 8 cores, over the 30 min aim (28 min 50 s at 2826f07). The 40 runs of the 20 us
and 35 us ramp points add about 1,500 s of CPU time (about 3 min on 8 cores); the step, func,
ret_func, ret, startup, latebias, dc, loop, iq, model and ramp benches, timed at one or two corners
on both commits side by side on this machine, took the same time, and the rest of the difference was
not found. The run at 495014b, in a clone beside the locked limits (`CI=true`, signoff's lock check
passed), gave every figure the same in 48 min 57 s, with other runs on the same cores for part of
it. The regulator's benches simulate kanso_rail_core as drawn (layout/kanso_rail_core.py) and
extracted by Magic (capacitance only): "extracted" below. The block benches (ota, softstart,
ret_shift) simulate their leaf netlists: "schematic". Each figure is the worst over the five locked
corners (tt; ss_cold, ff_hot with passives moving with the transistors; ss_hot, ff_cold with them
crossed) and over the supply, load, ramp, delay and mismatch points of its row. The verdicts were
SIGNOFF OPEN for kanso_rail and kanso_rail_core, with every open item in signoff/pending, and
SIGNOFF PASS for kanso_rail_placed. RET is low (1.2 V) except in the rows named ret_.

| row | limit | worst | where | from | status |
|---|---|---|---|---|---|
| quiescent | at most 12 uA | 3.83 uA | tt | extracted | met |
| quiescent_stretch (stretch) | at most 4 uA | 3.83 uA | tt | extracted | met |
| vout_dc | 1.164 to 1.236 V | 1.1999 to 1.2012 V | ss_cold, 1.5 V, 2 mA; ff_hot, 1.8 V, 20 uA | extracted | met |
| vout_dc_mismatch (mean +- 3 sigma, 30 samples) | 1.164 to 1.236 V | 1.1828 to 1.2185 V | ss_hot, 1.5 V, 20 uA; ff_hot, 1.8 V, 20 uA | extracted | met |
| dropout | at least 1.164 V | 1.1999 V | ss_cold, 1.5 V, 2 mA | extracted | met |
| core_dropout (kanso_rail_core) | at least 1.164 V | 1.1999 V | ss_cold, 1.5 V, 2 mA | extracted | met |
| placed_dropout (kanso_rail, project, R24) | at least 1.164 V | 1.1999 V | ss_cold, 1.5 V, 2 mA | extracted | met |
| phase_margin | at least 45 deg | 84.0 deg | ff_hot, 1.8 V, 20 uA | extracted | met |
| undershoot | at most 300 mV | 164.7 mV | ss_hot, 1.5 V | extracted | met |
| overshoot | at most 300 mV | 247.3 mV | ss_hot, 1.8 V | extracted | met |
| undershoot_stretch (stretch) | at most 180 mV | 164.7 mV | ss_hot, 1.5 V | extracted | met |
| psrr_dc (nominal devices) | at least 40 dB | 57.2 dB | ss_cold, 1.5 V, 1 mA | extracted | met |
| startup_settle | at most 20 us | 10.61 us | ss_cold, 1.5 V, 20 uA | extracted | met |
| startup_peak | at most 1.32 V | 1.2013 V | ff_hot, 1.8 V, 20 uA | extracted | met |
| function_tt | at most 3% | 0.063% | tt | extracted | met |
| function | at most 3% | 0.095% | ff_hot, 1.8 V | extracted | met |
| model_undershoot | at most 20% | 3.4% | ss_cold | model against extracted | met |
| model_overshoot (project) | at most 20% | 4.5% | ff_hot | model against extracted | met |
| ota_sign (project, R1) | at least 1 | 1 | every corner | schematic | met |
| ota_gain (project, R10) | at least 60 dB | 46.4 dB | ss_hot | schematic | missed; out of reach after three recorded attempts (docs/attempts/) |
| softstart_tau (project, R8; enable_ss's block bench, the hold let go at once, from the EN edge) | at most 3.5 us | 1.83 us | ss_cold | schematic | met |
| vref_off_current (project, R11) | at most 1 nA | 0.29 nA | ff_hot | extracted | met |
| gain_margin (project, R12, R22) | at least 10 dB | 16.0 dB | ff_cold, 1.8 V, 2 mA | extracted | met |
| phase_margin_all (project, R12) | at least 45 deg | 84.0 deg | ff_hot, 1.8 V, 20 uA | extracted | met |
| latebias_peak (project, R9) | at most 1.32 V | 1.2013 V | ff_hot, 20 uA, bias 1 us late | extracted | met |
| latebias_settle (project, R9; from the bias's arrival) | at most 20 us | 10.87 us | ss_cold, 20 uA, bias 1 us late | extracted | met |
| ramp_peak (project, R16, R20, R25; ramps of 10 us, 20 us, 35 us, 50 us, 200 us, 1 ms) | at most 1.32 V | 1.2675 V | ff_hot, 1.8 V, 20 uA, 200 us | extracted | met |
| ramp_settle (project, R16, R20, R25) | at most 20 us | 18.79 us | ss_cold, 1.5 V, 20 uA, 10 us | extracted | met |
| ramp_starts (project, R25; rises through 0.6 V) | at most 1 | 1 | all 120 points | extracted | met |
| startup_floor (project, R20) | at least -10 mV | -4.2 mV | ss_hot, 1.5 V, 20 uA | extracted | met |
| release_dip (project) | at most 300 mV | 71.3 mV | ff_hot, 1.8 V | extracted | met |
| wake_undershoot (project, R26; the short wake bench) | at most 180 mV | 164.7 mV | ss_hot, 1.5 V | extracted | met |
| ground_current (project, R21) | at most 15 uA | 10.7 uA | ff_hot, 1.8 V, 2 mA | extracted | met |
| quiescent_mismatch (project, R26, 30 samples) | at most 12 uA | 3.96 uA (3.71 to 3.96) | tt, sample 22 | extracted | met |
| undershoot_mismatch (project, 30 samples) | at most 300 mV | 168.6 mV | ss_hot, 1.5 V, sample 27 | extracted | met |
| phase_margin_mismatch (project, 30 samples) | at least 45 deg | 79.5 deg | ff_hot, 1.8 V, 20 uA, sample 2 | extracted | met |
| gain_margin_mismatch (project, 30 samples) | at least 10 dB | 15.0 dB | ff_cold, 1.8 V, 2 mA, sample 5 | extracted | met |
| ret_vout_dc (project, R23) | 0.873 to 0.927 V | 0.8990 to 0.9025 V | ss_hot, 1.8 V, 2 mA; ss_cold, 1.5 V, 20 uA | extracted | met |
| ret_vout_dc_mismatch (project, mean +- 3 sigma, 30 samples, tt and ss_cold) | 0.873 to 0.927 V | 0.8841 to 0.9183 V | tt, 1.8 V, 20 uA; ss_cold, 1.8 V, 20 uA | extracted | met |
| ret_phase_margin (project) | at least 45 deg | 83.6 deg | ff_hot, 1.8 V, 20 uA | extracted | met |
| ret_gain_margin (project) | at least 10 dB | 15.9 dB | ff_cold, 1.8 V, 2 mA | extracted | met |
| ret_entry_min (project, R23) | at least 0.85 V | 0.8990 V (no dip) | ss_hot, 1.8 V, 2 mA | extracted | met |
| ret_entry_settle (project, R23) | at most 20 us | 19.14 us | ss_cold, 1.5 V, 20 uA | extracted | met |
| ret_exit_max (project) | at most 1.26 V | 1.2015 V | ff_hot, 1.8 V, 20 uA | extracted | met |
| ret_exit_settle (project) | at most 20 us | 6.73 us | ss_cold, 1.8 V, 20 uA | extracted | met |
| ret_startup_peak (project) | at most 0.99 V | 0.9470 V | ss_cold, 1.5 V, 20 uA | extracted | met |
| ret_startup_settle (project) | at most 20 us | 8.97 us | ss_cold, 1.5 V, 20 uA | extracted | met |
| ret_quiescent (project) | at most 12 uA | 3.58 uA | tt | extracted | met |
| ret_quiescent_aim (stretch) | at most 4 uA | 3.58 uA | tt | extracted | met |
| ret_function (project) | at most 3% | 0.430% | ss_cold, 1.5 V | extracted | met |
| ret_off_vout (project: EN low with RET high) | at most 0.05 V | 10.0 uV | ff_hot, 1.5 V | extracted | met |
| ret_vref_off_current (project) | at most 1 nA | 0.29 nA | ff_hot, 1.8 V | extracted | met |
| ret_model_level (project) | at most 1% | 0.018% | ss_hot | model against extracted | met |
| ret_shift_set / ret_shift_clear (project; VOUT = 0.873 V) | at least 1.4 V / at most 0.1 V | 1.5 V / 0.23 uV | ss_cold / ff_hot | schematic | met |
| ret_shift_static_low / _high (project) | at most 1 nA | 0.66 / 0.59 nA | ff_hot | schematic | met |

Both stretch rows are met at once: 3.83 uA at tt with 164.7 mV of undershoot at worst (the further
aim, 3.5 uA with 150 mV, is not). Every sample of quiescent_mismatch stays under 4 uA. The loop
bench opens the loop at FB, as the specification's bench does, while the wake detector closes a
second loop from VOUT to the gate beside that break, so the phase margin there (84.0 deg) reads
higher than before the detector (50.7 deg at 5cf57bc). A one-off probe at the pass device's gate,
which every loop passes, gave 54.9 deg at worst on the schematic of an earlier commit (50.1 deg on
the circuit before the detector; docs/design-notes.md); it is not a bench and was not rerun on this
circuit. The ramp rows settle within 2% counted from the ramp's start for the 10 us ramp and from
VIN reaching vdd for the slower ramps: the 20, 35 and 50 us ramps settle up to 7.48, 5.86 and 4.43
us after VIN gets there (ss_cold, 1.5 V, 20 uA each), and on the 200 us and 1 ms ramps the output
has settled before it does (0 us). Every operating point of the dc, loop, psrr and iq benches
converged without ngspice's transient fallback, the mismatch samples included (880, 180, 10 and 42
runs); the decks give that fallback 100 us where it is taken (on the schematic, the loop bench in
retention at ss_hot, 1.5 V, 200 uA takes it). The mismatch rows run at tt and at the corner where
each figure is worst without mismatch. Supply rejection has no mismatch row, and over mismatch at
the slow cold corner it has been seen below 40 dB: 4 of 20 samples at ss_cold, 1.5 V, 1 mA, the
lowest 35.7 dB (53.8 dB at worst at tt; `signoff sim signoff/kanso_rail.toml psrr --corner
ss_cold,tt --at vdd=1.5 --at iload=1m --at ret=0 --samples 20`, extraction, commit 2793fff).
softstart_tau is enable_ss's block bench, where the hold lets go almost at once; in the regulator
the hold first waits for PB, and from the EN edge REFF reaches 63% of the reference 2.77 to 3.92 us
after it, past 3.5 us at ss_cold and ff_cold (docs/design-notes.md, Soft-start from the EN edge).
latebias_settle counts from the bias's arrival, as benches/latebias.sp does.

The drawn core (`signoff run signoff/kanso_rail_core.toml`, same run): no DRC error in the kit's
KLayout deck, an LVS match of 208 devices and 9 ports (Magic and netgen), 273.12 um by 179.85 um
(49,121 um2, within the goal of 50,000 um2; 48,733 um2 before the feed-forward, 42,967 um2 before
the retention parts), 3,677 fF of extracted wiring. kanso_rail, the placed cell (`signoff run
signoff/kanso_rail_placed.toml`): the same outline, no DRC error, an LVS match of 208 devices and 7
ports, its LEF true of its layout (size, each pin on its own net's metal, all metal under a PIN or
OBS), and placed_dropout met on its extraction: SIGNOFF PASS. `make kit-rules`, the project's own
measurement of both GDS, found no LU.b violation (every point of N+ outside a well within 19.4 um of
a substrate tie), no wide-line spacing violation (nearest space beside a wide Metal1 line 0.85 um,
beside a wide Metal2 to 5 line 0.40 um, beside a Metal2 to 5 line over 10 um wide 1.00 um; no Metal1
line reaches the 10 um rule and no TopMetal2 is drawn), and all 38 substrate ties on the GND port's
metal net. signoff drops the figures of that measurement as a command bench (it reads no netlist),
so its rows stay open under 'tool:' reasons in signoff/pending and `make kit-rules` gates CI.

Five of the six planted faults were caught: tests/faults/wide_bias_leg.patch (the bias leg ten
times too wide, in the schematic and the layout) by quiescent, 19.9 uA against 12 uA;
tests/faults/wide_sense_finger.patch (the sense finger ten times too wide, in the schematic and the
layout) by ground_current, 49.5 uA at ff_hot, 1.8 V, 2 mA against 15 uA;
tests/faults/wake_gate_on_vb0.patch (the wake detector's common gate on the lower diode of its
bias stack, in the schematic and the layout) by wake_undershoot, 230.7 mV at ss_hot, 1.5 V;
tests/faults/short_rz.patch (Rz drawn 3.8 um long instead of 38 um in the layout script) by
wake_undershoot, 194.6 mV at ss_hot, 1.5 V; and tests/faults/ret_clear_on_vin.patch (the level
shifter's clear device gated from VIN, in the schematic) by ret_shift_static_high, 21.6 uA at
ff_hot against 1 nA. tests/faults/split_as_diode.patch (a split unit of hm_ota wired as a diode in
the schematic) was not caught: model_undershoot read 10.4 to 15.5% against 20% (28.9% before the
detector), a miss listed in signoff/pending.

Runs outside CI, each on the circuit of the commit it names: the datasheet's curves (`make
datasheet`, docs/datasheet/curves.md, commit e0b60a9 with uncommitted changes to documents only, the
circuit of the CI run above), the wake detector's trade (`make wake-sweep`, docs/wake-sweep.md), the
boost ratio (`make boost-sweep`, docs/boost-sweep.md, commit 96f5005, on the netlists before the
power-up hold), the split (`make split-sweep`, docs/split-sweep.md, commit 09c869e), the model over
load steps and edge times (`make model-sweeps`, docs/model-sweeps.md, commit 1b4e3d5) and the
crossings (`make crossings`, docs/crossings.md, commit 17baafd). Those of the wake detector, the
boost, the split, the model sweeps and the crossings are of circuits before the retention parts, and
all but the first before the wake detector and the halved rest bias. The crossings (sf and fs at 1.5
and 1.8 V, ff at 100 C and 1.5 V, ss at -20 C and 1.8 V, the transistors against the passives, and
the resistors against the capacitors) ran the ota, softstart, func, step, loop, startup and ramp
benches on the extracted core of 17baafd: every row but ota_gain held there; they were not rerun on
this circuit. The retention choices were made by schematic runs recorded in docs/design-notes.md
(the reference's source impedance, the entry with and without the ramp capacitor and the boost's
hold-off, the precharge). The sweep of VIN ramp times before and after the feed-forward, the ramps
of 1 to 5 us, the supply dips, the soft-start from the EN edge in the regulator and supply rejection
over mismatch were one-off runs on the extraction at 20004ec and 2793fff (docs/design-notes.md).

Not run: wire resistance (the extraction is capacitance only); the kit's antenna and density rules
(signoff runs neither on this block); mismatch at the crossings and on the ramps; the crossings on
this circuit; a supply that dips and comes back as a row (one-off runs on the extraction of this
circuit, docs/design-notes.md, Brown-out: a dip below the input range that returns in 1 us has
taken the output to as much as 1.72 V); the bias going away with the regulator on beyond one run
a corner on an earlier circuit (docs/design-notes.md); the gate-break loop probe on the extraction;
load steps in retention; a retention longer than the benches' 50 us at most (leakage on the ramp
capacitor and the join timer); RET edges closer together than the join timer's 12 us;
`signoff run --release` on this commit.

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
    make lvs-netlist  # build/lvs/kanso_rail_core.spice and kanso_rail.spice: each with every leaf, for LVS
    make lef          # build/gds/kanso_rail.gds, the placed cell, and build/lef/kanso_rail.lef, its abstract
    make kit-rules    # LU.b, the wide-line spacing rules and the substrate ties on both GDS

The Verilog-A model, model/kanso_rail.va, and its command bench:

    make model        # build/model/kanso_rail.osdi (OpenVAF), which signoff/kanso_rail.toml loads
    signoff sim signoff/kanso_rail.toml model --corner tt   # with .venv/bin first on PATH (scipy)

The bench (measure/model.py) fits the model's parameters from hm_ota (with the wiring that the
extraction puts on its nets), pass_device, enable_ss and the passives at the corner, runs the step
deck on the model and on the extracted core (on the schematic with `--schematic`), and prints
undershoot_err_pct and overshoot_err_pct with both runs' step figures and every parameter. The
model's tail follows the load, k = (I0 + Ipass / N) / I0 scaling the OTA's currents through a lag
(ksense = 1/N and tsense, fitted from pass_device and hm_ota at rest and at 2 mA), and a power-up
hold keeps it off until VIN passes vready (fitted from a slow VIN ramp of enable_ss, hm_ota and
bias_mirror). The supply-ramp feed-forward adds Cff dVIN/dt to the OTA's current while VIN rises
(Cff fitted from hm_ota with OUT held under VIN and VIN ramped to 1.8 V, against the same held
output at DC), without its diode's turn-on early in a ramp or its slow discharge after one. The
model has no tracking_rz: its Rz is the rppd alone.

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
| layout/ | kanso_rail_core.py, the KLayout script that draws the core from the kit's PCells; kanso_rail.py, which places the core and draws its FB strap; write_lef.py, which writes the placed cell's LEF abstract from its GDS |
| model/ | kanso_rail.va, the Verilog-A model of kanso_rail (continuous time, OpenVAF) |
| benches/ | the ngspice decks, one a bench, and the shared bench sources |
| measure/ | the Python that turns bench tables into figures (post-processing of loop, step, startup, func), the model bench (model.py), and the checks of the drawn GDS (kit_rules.py, substrate_ties.py) |
| scripts/ | `split_sweep.py`, `boost_sweep.py`, `crossings.py`, `model_sweeps.py` and `datasheet.py`, the recorded runs outside CI |
| signoff/ | the configurations (kanso_rail.toml, the regulator; kanso_rail_core.toml, the drawn core; kanso_rail_placed.toml, the placed cell and its LEF), the locked limits copies and the pending list |
| crossings/, sweeps/, datasheet/ | the configurations of the runs outside CI (crossings, model sweeps, datasheet curves), kept out of signoff/ so CI does not run them |
| tests/ | pytest cases, known-answer inputs in tests/cases/, planted faults in tests/faults/ |
| docs/ | the datasheet and its curves, design notes, the design review's table, the split sweep, the boost sweep, the crossings, the model sweeps, the ota_gain attempts, the layout plot |
