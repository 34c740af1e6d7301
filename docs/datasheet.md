# kanso_rail: capless LDO for an always-on 1.2 V domain, IHP SG13G2

kanso_rail regulates an always-on 1.2 V domain from a 1.5 to 1.8 V input, with 20 uA to 2 mA of load
and no capacitor but the domain's own 300 pF of cap_cmim, from -20 to 100 C. Its error amplifier is
a hybrid-mode OTA: the FB-side load of a current-mirror OTA is split, and a share a = 0.75 of it is
gated from the REF-side load, which raises both the DC gain and the pass gate's pull-down by about
1/(1 - a) at the same few microamps. Its bias follows the load: it draws 3.8 uA at rest and about
10 uA with 2 mA out, and a wake detector on the output holds the wake edge that the small rest bias
alone would lose. With EN tied to VIN it holds itself off until its loop has headroom, and a
feed-forward from VIN's slope lifts the pass gate with VIN while VIN still rises, so it powers up
cleanly on every VIN ramp run, from 1 us to 1 ms. For retention, RET from the domain's own logic selects a second
level, 0.9 V: the reference is scaled by 0.75 through a switched shunt, on a ramp that the lightest
load can follow, and the pull-up's release boost is held off. Every device is the kit's: sg13_hv
MOS, rhigh and rppd resistors, cap_cmim capacitors (the benches' RET driver alone is sg13_lv, on
VOUT, as the domain's logic is).

The regulator has no synthesised logic (EN is handled by transistors), so there is no logic bench,
flow or slack.

## Block diagram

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
 Off the IP: the domain's 300 pF of cap_cmim and its load on VOUT.
```

## Pins

| pin | direction | what it is |
|---|---|---|
| VIN | supply | input, 1.5 to 1.8 V; every bias and the pass device's source |
| VOUT | output | the regulated 1.2 V domain; 300 pF of cap_cmim expected on it. Pulled to GND (about 0.5 kOhm at ss, -20 C) while the regulator is off and after the release until the pass device conducts |
| GND | supply | ground and substrate |
| EN | input | high (VIN) enables; low powers down, with the pass gate pulled to VIN and the soft-start discharged. May be tied to VIN: the regulator stays off until VIN gives the OTA headroom (1.02 to 1.30 V over the corners, the model bench's fits in the CI run at e0b60a9), then starts as from EN, a feed-forward from VIN's slope lifting the pass gate with VIN while VIN still rises (no VIN ramp run, 1 us to 1 ms, took the output over 1.32 V) |
| VREF | input | 0.6 V reference; VOUT = 2 VREF. In power-down it draws under 1 nA (no switch in its path) |
| IBIAS | input | 1 uA into the pin from VIN (a current source); an NMOS diode to GND inside |
| RET | input | retention select from the domain's own logic, 0 or VOUT: high sets VOUT to 0.9 V (VREF x 1.5), low to 1.2 V. A latch on VIN with no static current in either state takes it (it switches with VOUT at 0.873 V, the retention window's low end, at ss_cold); cleared while EN is low, so EN low turns the regulator off whatever RET is, and an enable with RET high (RET rising with VOUT, as the domain drives it) starts straight to 0.9 V. In retention the VREF pin carries 0.28 uA into the shunt |

The drawn core, kanso_rail_core, brings the feedback out as FB_DIV (the divider's tap) and FB_AMP
(the OTA's input) for the loop bench; kanso_rail, the cell to place, joins them with a short strap
inside and has no FB pin. Its ports are labelled on metal in its top cell.

## Views for integration

| view | how to make it | what it is |
|---|---|---|
| netlist | `make lvs-netlist` | build/lvs/kanso_rail.spice: kanso_rail, kanso_rail_core and every leaf in one file (from the hand-written netlist/*.spice), ports VIN VOUT GND EN VREF IBIAS RET |
| GDS | `make layout build/gds/kanso_rail.gds` | build/gds/kanso_rail.gds, the placed cell: the core (layout/kanso_rail_core.py) and its FB strap (layout/kanso_rail.py); every port on Metal3 at the cell's left edge |
| LEF | `make lef` | build/lef/kanso_rail.lef (layout/write_lef.py, from the GDS): MACRO kanso_rail, CLASS BLOCK, its size, each port a PIN holding the metal joined to its label, OBS over all other metal; checked by signoff's lef check (signoff/kanso_rail_placed.toml) |
| model | `make model` | build/model/kanso_rail.osdi from model/kanso_rail.va, the Verilog-A model with kanso_rail's seven ports, for ngspice's `osdi` |

None of these is committed: `make` writes them into build/.

## Operating conditions

| quantity | range |
|---|---|
| input VIN | 1.5 to 1.8 V |
| load | 20 uA to 2 mA, steps of 1 us edges |
| output capacitance | 300 pF of cap_cmim, no other capacitor |
| temperature | -20 to 100 C |
| reference | 0.6 V, through up to 50 kOhm of source impedance (the benches' source; the retention level is set for 50 kOhm: about +2.4% at 0 Ohm, -2.3% at 100 kOhm, schematic runs in docs/design-notes.md) |
| RET | 0 or VOUT, from logic powered by VOUT |
| bias | 1 uA |

## Figures

Every row of the specification and the project's own rows, from the CI run (`.ci/run` on a fresh
clone: `signoff run` on signoff/kanso_rail.toml, signoff/kanso_rail_core.toml and
signoff/kanso_rail_placed.toml) at commit e0b60a9, 2026-12-26. "Typical" is tt (27 C, 1.8 V unless
the row sets the supply), over the row's loads, supplies and ramps; "worst" is the worst over the
five locked corners (tt; ss_cold, ff_hot with the passives moving with the transistors; ss_hot,
ff_cold with them crossed), the loads, supplies and mismatch samples. "Extracted" is kanso_rail_core
as drawn and extracted (capacitance only); "schematic" the leaf netlists (the block benches);
"model" the Verilog-A model against the extracted core. RET is low (1.2 V) unless the row says
retention.

| row | limit | typical | worst | where | from |
|---|---|---|---|---|---|
| quiescent current | at most 12 uA | 3.83 uA | 3.83 uA | tt (the specification sets tt only) | extracted |
| quiescent current over mismatch (30 samples) | at most 12 uA |  | 3.96 uA (3.71 to 3.96) | tt, sample 22 | extracted |
| ground current at 2 mA (input current less load) | at most 15 uA | 9.20 to 9.35 uA | 10.73 uA | ff_hot, 1.8 V | extracted |
| output, DC | 1.164 to 1.236 V | 1.2000 to 1.2008 V | 1.1999 to 1.2012 V | ss_cold, 1.5 V, 2 mA; ff_hot, 1.8 V, 20 uA | extracted |
| output, DC, mismatch (mean +- 3 sigma, 30 samples) | 1.164 to 1.236 V | 1.1829 to 1.2180 V | 1.1828 to 1.2185 V | ss_hot, 1.5 V, 20 uA; ff_hot, 1.8 V, 20 uA | extracted |
| dropout: output at 1.5 V, 2 mA | at least 1.164 V | 1.2000 V | 1.1999 V | ss_cold | extracted (all three configurations) |
| phase margin (loop opened at FB) | at least 45 deg | 85.8 to 103.3 deg | 84.0 deg | ff_hot, 1.8 V, 20 uA | extracted |
| phase margin, every unity crossing | at least 45 deg | 85.8 to 103.3 deg | 84.0 deg | ff_hot, 1.8 V, 20 uA | extracted |
| phase margin, mismatch (30 samples) | at least 45 deg |  | 79.5 deg | ff_hot, 1.8 V, 20 uA | extracted |
| gain margin | at least 10 dB | 17.4 to 27.3 dB | 16.0 dB | ff_cold, 1.8 V, 2 mA | extracted |
| gain margin, mismatch (30 samples) | at least 10 dB |  | 15.0 dB | ff_cold, 1.8 V, 2 mA | extracted |
| undershoot, 20 uA to 2 mA in 1 us | at most 300 mV | 127.8 to 129.5 mV | 164.7 mV | ss_hot, 1.5 V | extracted |
| the same on the short wake bench | at most 180 mV | 127.8 to 129.5 mV | 164.7 mV | ss_hot, 1.5 V | extracted |
| undershoot, mismatch (30 samples) | at most 300 mV |  | 168.6 mV | ss_hot, 1.5 V | extracted |
| overshoot, 2 mA to 20 uA in 1 us | at most 300 mV | 206.6 to 210.4 mV | 247.3 mV | ss_hot, 1.8 V | extracted |
| release dip after the overshoot | at most 300 mV | 59.4 to 66.3 mV | 71.3 mV | ff_hot, 1.8 V | extracted |
| supply rejection, DC (1 Hz) at 1 mA, nominal devices (no mismatch run in the row) | at least 40 dB | 57.6 to 59.9 dB | 57.2 dB | ss_cold, 1.5 V | extracted |
| start-up settling from EN, within 2% | at most 20 us | 8.17 to 9.49 us | 10.61 us | ss_cold, 1.5 V, 20 uA | extracted |
| start-up peak | at most 1.32 V | 1.2000 to 1.2008 V | 1.2013 V | ff_hot, 1.8 V, 20 uA | extracted |
| start-up, lowest output after the EN edge | at least -10 mV | -3.8 to -2.1 mV | -4.2 mV | ss_hot, 1.5 V, 20 uA | extracted |
| VIN ramped from 0 in 10 us, 20 us, 35 us, 50 us, 200 us or 1 ms, EN tied to VIN: peak | at most 1.32 V | 1.1994 to 1.2048 V | 1.2675 V | ff_hot, 1.8 V, 20 uA, 200 us | extracted |
| the same: settling within 2% (from the start of a 10 us ramp, from VIN at its level for slower ones) | at most 20 us | 13.99 to 17.45 us (10 us ramp); 5.77 us at most on the slower ones | 18.79 us | ss_cold, 1.5 V, 20 uA, 10 us | extracted |
| the same: times the output rises through 0.6 V | at most 1 | 1 | 1 | every corner, supply, load and ramp | extracted |
| IBIAS 1 or 10 us after EN: peak | at most 1.32 V | 1.2004 to 1.2008 V | 1.2013 V | ff_hot, 20 uA, 1 us late | extracted |
| the same: settling within 2%, from the bias's arrival | at most 20 us | 7.74 to 9.52 us | 10.87 us | ss_cold, 20 uA, 1 us late | extracted |
| function (EN toggled, steps), worst error | at most 3% | 0.039 to 0.063% | 0.095% | ff_hot, 1.8 V | extracted |
| VREF current 35 to 40 us into power-down | at most 1 nA | 0.19 nA | 0.29 nA | ff_hot | extracted |
| retention: output, DC | 0.873 to 0.927 V | 0.9005 to 0.9011 V | 0.8990 to 0.9025 V | ss_hot, 1.8 V, 2 mA; ss_cold, 1.5 V, 20 uA | extracted |
| retention: output, DC, mismatch (mean +- 3 sigma, 30 samples) | 0.873 to 0.927 V | 0.8841 to 0.9173 V | 0.8841 to 0.9183 V | tt, 1.8 V, 20 uA; ss_cold, 1.8 V, 20 uA | extracted |
| retention: phase margin, every unity crossing | at least 45 deg | 85.5 to 104.4 deg | 83.6 deg | ff_hot, 1.8 V, 20 uA | extracted |
| retention: gain margin | at least 10 dB | 17.3 to 27.3 dB | 15.9 dB | ff_cold, 1.8 V, 2 mA | extracted |
| retention entry (RET rising): lowest output | at least 0.85 V | 0.9005 to 0.9011 V | 0.8990 V (no dip: the settled level) | ss_hot, 1.8 V, 2 mA | extracted |
| retention entry: settling within 2% | at most 20 us | 14.58 to 16.49 us | 19.14 us | ss_cold, 1.5 V, 20 uA | extracted |
| retention exit (RET falling): highest output | at most 1.26 V | 1.2002 to 1.2011 V | 1.2015 V (no overshoot) | ff_hot, 1.8 V, 20 uA | extracted |
| retention exit: settling within 2% | at most 20 us | 4.40 to 6.22 us | 6.73 us | ss_cold, 1.8 V, 20 uA | extracted |
| start-up from EN with RET high: peak | at most 0.99 V | 0.9163 to 0.9242 V | 0.9470 V | ss_cold, 1.5 V, 20 uA | extracted |
| the same: settling within 2% | at most 20 us | 5.23 to 7.08 us | 8.97 us | ss_cold, 1.5 V, 20 uA | extracted |
| retention: quiescent current at 20 uA | at most 12 uA (aim 4 uA) | 3.58 uA | 3.58 uA | tt (the specification sets tt only) | extracted |
| retention function (enable, 1.2 V, RET, 0.9 V, RET low, 1.2 V, 2 mA step), worst error | at most 3% | 0.146 to 0.175% | 0.430% | ss_cold, 1.5 V | extracted |
| power-down with RET high: output 35 to 40 us in | at most 0.05 V | 0.02 to 0.03 uV | 10.0 uV | ff_hot, 1.5 V | extracted |
| the same: VREF current | at most 1 nA | 0.18 to 0.19 nA | 0.29 nA | ff_hot, 1.8 V | extracted |
| level shifter alone, VOUT = 0.873 V: RET_H after RET rises / after it falls | at least 1.4 V / at most 0.1 V | 1.8 V / 0 V | 1.5 V / 0.23 uV | ss_cold / ff_hot | schematic |
| the same: supply current with RET low / high, settled | at most 1 nA | 0.10 / 0.11 nA | 0.66 / 0.59 nA | ff_hot | schematic |
| OTA sign (OUT rises with FB above REF) | 1 | 1 | 1 | every corner | schematic |
| OTA DC gain, OUT from 0.15 V to VIN - 0.45 V | at least 60 dB | 51.7 dB | 46.4 dB | ss_hot | schematic: unmet, out of reach after three recorded attempts (docs/attempts/) |
| soft-start time constant, from the EN edge, enable_ss's block bench (the hold let go almost at once) | at most 3.5 us | 1.55 us | 1.83 us | ss_cold | schematic |
| model against transistors, undershoot | at most 20% | 0.5% | 3.4% | ss_cold | model |
| model against transistors, overshoot | at most 20% | 0.7% | 4.5% | ff_hot | model |
| model against transistors, retention level | at most 1% | 0.012% | 0.018% | ss_hot | model |

The soft-start row is enable_ss's block bench, where PB feeds only the replica and the hold lets go
almost at once. In the regulator the hold first waits for PB to settle, so from the EN edge REFF
reaches 63% of the reference later: the hold lets go 1.71 to 2.41 us after the EN edge, and REFF
reaches 63% 2.77 to 3.92 us after it (3.40 us at tt, 1.8 V; 3.92 us at ss_cold, 1.5 V), past 3.5 us
at ss_cold and ff_cold at both supplies (a one-off copy of the startup deck on the extraction, EN
through the benches' 1 kOhm with a 20 ns edge, 20 uA, five corners, commit 2793fff). Start-up
settling, which includes that wait, is the start-up row.

The supply rejection row is for nominal devices. Over mismatch at the slow cold corner it has been
seen below 40 dB: of 20 samples at ss_cold, 1.5 V, 1 mA, 4 read under 40 dB, the lowest 35.7 dB,
while at tt, 1.5 V the lowest read 53.8 dB (`signoff sim signoff/kanso_rail.toml psrr --corner
ss_cold,tt --at vdd=1.5 --at iload=1m --at ret=0 --samples 20`, extraction, commit 2793fff). The
specification sets the row at the worst corner and names no mismatch.

Three stretch rows gate nothing, and all are met: quiescent current at most 4 uA (3.83 uA), in
retention too (3.58 uA), and undershoot at most 180 mV (164.7 mV). The loop is opened at FB, as
the specification's bench does; the wake detector closes a second loop from VOUT to the gate beside
that break, so the margin there reads high. A one-off probe at the pass device's gate, which every
loop passes, gave 54.9 deg at worst on the schematic of an earlier commit (docs/design-notes.md);
it was not rerun on this circuit.

The drawn core: 273.12 um by 179.85 um (49,121 um2, within the goal of 50,000 um2), no DRC error in
the kit's deck, an LVS match of 208 devices and 9 ports, 3,677 fF of extracted wiring; kanso_rail,
the placed cell, the same outline, DRC and LVS (7 ports) clean and its LEF true of its layout
(signoff/kanso_rail_placed.toml: SIGNOFF PASS). The project's own checks of both GDS (`make
kit-rules`, same run): no LU.b violation (every point of N+ outside a well within 19.4 um of a
substrate tie), no wide-line spacing violation, all 38 substrate ties on the GND port's metal.

## Curves

Each curve is from `make datasheet` (scripts/datasheet.py) on the extracted core; the commands,
commit and figures of each are in docs/datasheet/curves.md (commit e0b60a9, 2026-12-26, the circuit
of the CI run above).

Load step at the five corners, 1.5 and 1.8 V: undershoot 107.1 to 164.7 mV (ss_hot, 1.5 V the
deepest), overshoot 179.4 to 247.3 mV (ss_hot, 1.8 V), release dip 51.5 to 71.3 mV.

![Load step](datasheet/step.png)

Start-up from EN at tt and the two extremes. The output clamp holds VOUT at ground until the pass
device conducts, so the dip that Cc couples onto VOUT as the gate first falls is 1.3 to 4.1 mV
(ss_cold, 1.5 V, 20 uA, the deepest); settling takes 7.0 to 10.6 us, the start leg carrying twice
the rest bias onto PB until the pass device conducts and while FB is far below REF.

![Start-up](datasheet/startup.png)

VIN ramped from 0 to the corner's supply in 10 us, 20 us, 50 us, 200 us and 1 ms with EN tied to
VIN, at tt and the two extremes, 20 uA. Up to 50 us the highest output is the settled level itself:
the feed-forward lifts the gate with VIN while it still rises after the release. The highest output
is 1.2675 V (ff_hot, 1.8 V, 200 us), where the feed-forward carries little and the output rises in
dropout as the hold lets go near the OTA's headroom; the longest settling is 18.79 us (ss_cold,
10 us ramp, from its start), and the output rises through 0.6 V once in every run (the row
ramp_starts holds this at all five corners, both loads and supplies and ramps of 10 us to 1 ms). Before the hold releases, the output rises by up to about 0.3 V on the 10 us ramp
(read from the plot) and comes back to ground, while the gate lags VIN through Cc at low VIN; no
row judges that rise.

![VIN ramp](datasheet/ramp.png)

Retention entry and exit at the five corners, 20 uA and 2 mA, RET driven from VOUT: on entry REFF
moves with the ramp capacitor (4.9 us at typical) and the output follows with no dip, settled within
2% of 0.9 V within 14.51 us (ff_hot) to 19.14 us (ss_cold, 1.5 V, 20 uA), each corner's slowest;
on exit it rises to 1.2 V with no overshoot (1.2015 V at most) and settles in 6.73 us at most. An
enable with RET high peaks at 0.9470 V at most (ss_cold, 1.5 V, 20 uA) and settles within
8.97 us.

![Retention](datasheet/ret.png)

Loop gain and phase at tt, 1.8 V, with the loop opened at FB (the wake detector's loop closed
beside the break): 20 uA, unity gain at 105.5 kHz, 85.8 deg, gain margin 27.1 dB; 2 mA, 328.3 kHz,
103.3 deg, 17.4 dB.

![Loop gain](datasheet/loop.png)

Supply rejection at tt, 1 mA: 57.6 to 59.9 dB at 1 Hz, 49 dB at 1 kHz, 11 dB at 100 kHz, 1.1 to
1.3 dB at 1 MHz and 5.5 to 5.6 dB at 10 MHz; it falls to -1.5 to -1.6 dB at 2.8 MHz, where the output's
ripple is slightly larger than the supply's. A capless regulator with 300 pF has little to reject
with there; a domain that needs rejection above 100 kHz needs a quieter VIN.

![Supply rejection](datasheet/psrr.png)

Quiescent current at tt over temperature and supply: 3.60 uA (-20 C, 1.5 V) to 4.09 uA (100 C,
1.8 V), the 1 uA of bias included.

![Quiescent current](datasheet/iq.png)

Ground current (input current less load) against load from 20 uA to 2 mA at the five corners, each
at its own supply, the 1 uA of bias included: 3.35 to 4.55 uA at 20 uA, rising with the load boost
to 7.89 to 10.73 uA at 2 mA (ff_hot the highest).

![Ground current](datasheet/ground.png)

Layout of kanso_rail_core (`make layout`), which kanso_rail places with its FB strap:

![Layout](layout.png)

## The model

model/kanso_rail.va is a Verilog-A module with kanso_rail's ports, continuous time only, compiled by
OpenVAF (`make model`, build/model/kanso_rail.osdi) and loaded in ngspice with `osdi`. Its
parameters are fitted at each corner from the blocks' own simulations by the model bench
(`python3 -m measure.model`, run by signoff as the bench `model`): the OTA's Gm, Go, its mirror's
pull-up, its release boost and its pull-down read with 400 mV of input, the boost's threshold and
its switching time, with the wiring that the extraction puts on the OTA's nets; the load boost's
ratio (1/1828 to 1/1401 of the pass current into the tail) and its lag from pass_device and hm_ota
at rest and at 2 mA; the power-up hold's release level (1.02 to 1.30 V of VIN) from a slow VIN ramp
of enable_ss, hm_ota and bias_mirror; the wake detector's common gate and diode sink, fitted by
sweeping its coupled node, and its injection's lag; the start leg's part keyed on FB_LOW; the pass
device over its 20 uA to 2 mA range; Cc, Rz and the gate's wiring from the extracted core; and the
retention path from ret_level alone: the shunt, the ramp capacitor and its precharge, and RET's
threshold. RET enters as a continuous input: a share from V(RET) through a smooth step, cleared
while off, which scales in the shunt and the ramp capacitor's switch and holds the release boost
off. Against the extracted core on the load step (CI run at e0b60a9), its undershoot is within 0.5
to 3.4% (worst ss_cold) and its overshoot within 0.1 to 4.5% (worst ff_hot), rows model_undershoot
and model_overshoot; its retention level within 0.005 to 0.018% (worst ss_hot), row
ret_model_level. The supply-ramp feed-forward is in the model as Cff dVIN/dt of pull-up while VIN
rises (Cff fitted from hm_ota with VIN ramped to 1.8 V: 30.2 to 37.2 pF), without its diode's
turn-on early in a ramp or its slow discharge after one; no row judges the model on a VIN ramp.
The model has no tracking Rz (its Rz is the rppd alone), no join timer (its ramp
capacitor joins whenever RET is high, so its start with RET high moves more slowly than the
circuit's), and its release dip is smaller than the transistors'; no row judges these.
`make model-sweeps` runs the model over load steps of 0.2 to 2 mA and edge times of 100 ns to 10 us
at the five corners, with three points beside the extracted core at each (docs/model-sweeps.md,
commit 1b4e3d5, the circuit before the power-up hold and the load boost, run with 2 jobs): the
model's undershoot was within 6.7% and its overshoot within 14.1% of the transistors' there. Edges
faster than the specification's 1 us deepened the undershoot of that circuit: with 100 ns edges to
2 mA the extracted core dipped 334 mV (ff_hot) and 344 mV (ss_hot), over the 300 mV that holds for
1 us edges. The sweep has not been run on this circuit.

## A supply that dips and comes back

VIN under 1.5 V is outside the operating conditions, and no row judges a dip. One-off runs on the
extracted core, EN tied to VIN, 20 uA and 2 mA, VIN from its level (1.8 V, and 1.5 V at ss_cold as
well) down to the dip in 1 us, held 30 us (and 300 us at three corners at 0.5 V) and back in 1 us, at tt,
ff_hot, ff_cold and ss_cold (docs/design-notes.md, Brown-out):

| dip to | the hold | highest output after the return |
|---|---|---|
| 1.2 V | stays set at tt, ff_hot and ff_cold (the regulator on in dropout); clears at ss_cold | 1.67 to 1.72 V at 20 uA, 1.52 to 1.56 V at 2 mA where it stayed set; 1.2002 V at ss_cold |
| 0.9 V | clears at every corner run | 1.2008 V at most: a clean restart |
| 0.5 V | stays set at tt, ff_cold and ss_cold for 30 us; clears at ff_hot, and at tt in 300 us | up to 1.56 V (ff_cold, 20 uA) and 1.44 V (ss_cold, 1.8 V, 20 uA) |

A dip below the input range that returns in 1 us has been seen to take the output above 1.32 V.
The hold clears only once the replica falls to a quarter of its current, so a dip that leaves VIN
above that level keeps the regulator on, and one far below the devices' thresholds may leave it set
too. A domain whose supply can dip so can drive EN low through the dip: an enable from EN with VIN
in its range is the start-up that the start-up rows judge.

## Not run

Wire resistance (the extraction is capacitance only); the kit's antenna and density rules; noise;
mismatch at the crossings and in the block benches; loads outside 20 uA to 2 mA and temperatures
outside -20 to 100 C; a supply that dips and comes back, as a row (one-off runs below); the bias
going away with the regulator on (the hold then clears only
through a leakage device, slowly); the loop probed at the pass gate on the extraction (a one-off
on the schematic only). The crossings outside the locked corners (sf, fs, ff hot at 1.5 V, ss cold
at 1.8 V, passives crossed) are in docs/crossings.md (commit 17baafd, the circuit before the hold's
references came off PB and before the wake detector): every row but the OTA's gain held there;
they were not rerun on this circuit. In retention: the retention rows at the other corners than
tt and ss_cold over mismatch; the reference's source impedance other than 50 kOhm beyond one-off
schematic runs at tt, ss_hot and ff_cold (docs/design-notes.md); a retention longer than the
benches' (leakage on the ramp capacitor and the join timer over milliseconds); load steps and
their overshoot in retention, where the release boost is held off; RET edges closer together than
the join timer (an entry within about 12 us of an exit or an enable takes the shunt alone).
