# Design notes

Each entry is a failure met while designing, with its cause and the fix that went in. Figures come
from `signoff sim signoff/kanso_rail.toml BENCH --corner CORNER` on the schematic, 2026-12-25.

## Loop oscillated at 20 uA

The first whole-circuit run at tt gave a phase margin of -8 deg at 20 uA and 29 deg at 2 mA, and the
step bench showed the output ringing after the release edge. Two things stacked up. The OTA's NMOS
mirror units were 8 um by 8 um, so the NFB node carried nine large gates (about 3.5 pF) against a
quarter of its load's gm (a = 0.75), which by hand estimate put a pole near 170 kHz. On top of that, the output pole
at 20 uA (gm of the pass device over 300 pF) sits near 300 kHz, right at the crossover that 14 pF of
plain Miller capacitance gave. We shrank the mirror units to 4 um by 2 um, which cuts the NFB node's gate
capacitance eightfold, and added a nulling resistor in series with Cc, whose zero sits under the 20 uA
crossover.

## Not enough margin at ff_cold, 200 uA

With Cc = 14 pF and a 25 kOhm zero resistor, the margin was 43 deg at ff_cold, 1.8 V, 200 uA, while
the hot corners at 20 uA were near 49 deg. The zero lifts the crossover at mid load (1.7 MHz there)
up to the gate pole. A small grid of Cc and Rz at the four outer corners showed that a larger Cc with
a smaller Rz helps both ends, because the 20 uA crossover drops with Cc and the zero can stay under
it with less resistance. Cc is now 18 pF (two 9 pF units) and Rz 20 kOhm of rppd, and the worst
margin is 53 deg (ff_hot, 20 uA). This is above the plan's 10 to 16 pF estimate and costs about
2,700 um2 more area.

## OTA gain at the bottom of its output range

The plan asks for 60 dB of OTA gain with OUT anywhere from 0.15 V to VIN - 0.45 V. The ota bench
gives 45 to 52 dB at OUT = 0.15 V over the corners. The pull-down NMOS runs in weak inversion, and at
a V_DS of about 6 U_T its output resistance can no longer grow with length, so the gain there is
capped near e^(V_DS/U_T) / (n (1 - a)). We kept the design because the gate never goes that low
in regulation. It is 0.58 V at ss_cold, 1.5 V, 2 mA (dc bench), and the two figures that the
budget protects have wide margins: psrr_dc is 90 dB or more and the systematic DC error is under 1 mV
at every corner. Meeting the budget as written would need a larger split (a near 0.9) or another
gain stage. The budget stands as the project row ota_gain and is listed in signoff/pending.

Three attempts, each a change to netlist/hm_ota.spice in a copy of commit 30b4f1a, measured with
`signoff sim signoff/kanso_rail.toml ota --corner tt,ss_hot,ff_cold,ss_cold,ff_hot` on 2026-12-25
(lowest gain over OUT = 0.15 V to VIN - 0.45 V; the design as kept reads 44.8 dB at ss_hot):

| attempt | change | tt | ss_hot | ff_cold | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| 1 | split a = 0.875: eight load units a side, 16 pull-down and 16 NUP units (same resting currents) | 56.9 | 51.9 | 58.9 | 59.1 | 51.9 dB |
| 2 | pull-down and NUP sinks 8 um / 4 um (twice as long, same W/L) | 52.3 | 46.0 | 54.8 | 54.9 | 46.1 dB |
| 3 | as 2, and the PMOS mirror 8 um / 8 um | 52.3 | 46.0 | 54.8 | 54.9 | 46.1 dB |

The split does what the hand estimate says (1/(1 - a) doubles, +7 dB), length barely helps in weak
inversion at a V_DS of 6 U_T, and the pull-up mirror plays no part at the bottom of the range, where
the pull-down sets the output resistance. None reaches 60 dB at the hot corners; a = 0.875 would also
halve the OTA's unit currents against the NFB pole that set the loop's compensation. The row keeps its
60 dB limit, printed as unmet, with these three attempts as its out_of_reach record.

## Ideal element between the bias mirror's pins

The first bias_mirror joined its NB port to the IBIAS diode with a 1 Ohm ideal resistor, which has
no place inside the IP. The OTA biases its sinks from its own loads and never used NB, so the port
was dropped from bias_mirror and hm_ota.

## Step figures from a ringing output

The step bench's first measurement averaged the settled windows without checking that they were
settled, so the oscillating loop above still printed an overshoot of 218 mV. Each settled window
must now be flat to within 10 mV peak to peak, or the bench prints no figure.

## PSRR deck compared against a complex vector

The psrr deck printed no figure at first, because after `ac` the name `vout` resolved to the complex
node voltage of the ac plot, not to the operating point. The deck now keeps the operating output as
`op1.vout_op`.

## Soft-start does not begin at zero

On enable the bottom-plate switch grounds the soft-start capacitor, and REFF falls to 25 to 30 mV
rather than to 0 V, because the charge on REFF's own 0.2 pF and the short switch's on-resistance
share with the 4 pF capacitor. We left it, since a 5% head start of the reference shows no
overshoot in the startup bench (the peak equals the settled output at every corner).

## Gain shelf near unity at 2 mA

The first circuit (Cc 18 pF, Rz 20 kOhm) read 83 to 106 deg of phase margin at 2 mA, yet its gain
margin was only 5.6 dB at ff_cold, 1.8 V, 2 mA, and the step rang near 4 MHz. Above the Rz Cc zero
the loop gain lies on a shelf of about beta Gm Rz, which at 20 kOhm sat within 0 to -6 dB of unity
from 0.5 to 4 MHz, until the gate and NFB poles turned the phase through -180 deg. The first-crossing
margin could not see it, so the loop bench now also prints the gain margin and the lowest phase
margin over every unity crossing. A grid of Cc (18, 22, 26 and 30 pF) against Rz (5 to 20 kOhm) at
the five corners showed the gain margin at 2 mA set by Rz alone (12.7 dB at 11 kOhm, 16 dB at
8 kOhm) and the 20 uA margin set by Cc at a given Rz. We took 26 pF in four 6.5 pF units with
9.8 kOhm of rppd: 51.9 deg at ff_hot, 1.8 V, 20 uA and 14.4 dB at ff_cold, 1.8 V, 2 mA. The larger
Cc costs about 20 mV of undershoot and 25 mV of overshoot at ss_hot.

## Miller units over the kit's largest MIM device

The two 9 pF units of the first Cc were 77.5 um square (6006 um2), which is over the kit's 5625 um2
for one MIM device and over the 8 pF that its PCell draws. The units are now 65.8 um square
(6.5 pF), so the schematic and the layout use the same devices.

## Late bias needs no hold

The plan had enable_ss hold the gate high and the soft-start discharged until the bias current is
present, because a hand estimate gave an output above 1.32 V for a bias 10 us late. The latebias
bench shows no such peak. Before the bias arrives, the OTA tail is nearly off and the gate stays
near VIN, where the power-down pull-up left it (it drifts down by 0.2 V in 10 us on the trickle
through the bias source's 20 MOhm, which leaves the pass device off). When the bias arrives, the
OTA pulls the gate down against Cc, so the output rises at about I_pd / Cc, 0.35 V/us, slowly enough
for the loop to catch it. The peak is 1.214 V at worst (ff_hot, 1.8 V, 20 uA, 10 us late).
The pin left open gives the same picture: a one-off run outside CI, on a copy of the benches with
the bias source's 20 MOhm raised to 1 TOhm (`signoff sim signoff/kanso_rail.toml latebias` at the
five corners, 20 uA and 2 mA, 10 us late, at commit 5bebaa0, 2026-12-25), peaked at 1.214 V and
settled within 9.5 us. We built no bias detector, so there is no static current for it and no
detector threshold to fail at ff_hot.

## Output followed a VIN ramp to 1.76 V

With EN tied to VIN and VIN ramped from 0 to 1.8 V in 10 us, the output rose to 1.757 V at ff_hot,
20 uA (1.48 V at tt). The gate starts at 0 V, the OTA rightly holds it low while the output is
below 1.2 V, and once FB passes REF the only pull-up at the gate is the PMOS mirror's 2 uA, against
the 4.7 uA that 26 pF of Cc takes at 0.18 V/us before the gate catches up at all. A boost keyed on
FB alone brought the peak to 1.41 V, because it can only act after the output is already high.
The fix is a feed-forward from VIN's slope: a 1.36 pF cap_cmim from VIN into a small NMOS diode,
copied 24 times onto NUP, so the pull-up mirror carries about 33 pF times dVIN/dt while VIN rises
and nothing at rest. In the CI run at commit 6003c9a the ramp peaks at 1.205 V and settles within
12.3 us at worst (ss_hot, 20 uA). The power-up hold then seemed to make the feed-forward unnecessary,
and it was taken out (Power-up hold, below), until a 20 us ramp showed otherwise; it is back at half
its old gain (A 20 us VIN ramp rode over 1.32 V, below).

## Release overshoot and the boost's dip

The larger Cc raised the release overshoot to 255 mV at ss_hot, over the 250 mV schematic budget.
A release boost now switches 6 uA from PB onto the gate once the REF side of the pair carries 1.5
times its resting current, which brought the overshoot to 226 mV for 0.15 uA more quiescent
current. The boost carries the gate past its light-load level, so the output dips below the settled
level a few microseconds after the release peak (149 mV at ss_cold, 1.8 V, against about 40 mV
without the boost). The step bench now prints this dip, and the project row release_dip holds it
to the specification's 300 mV bound for undershoot. A trial with a 20 uA boost dipped to 1.0 V.

## Operating points that never finished

After the OTA gained the boost and the feed-forward, the loop bench's operating point at tt, 1.5 V,
2 mA went singular in the divider's rhigh, every stepping method failed, and ngspice's transient
fallback ran for over 20 minutes. Mismatch samples of the dc bench failed the same way, once in
the soft-start rppd. Each of the parts alone converged there, so we took it as a matter of the
starting point, not of the circuit. The benches that take an operating point with a current-source
load (dc, iq, loop, psrr) now start from the regulated state with a nodeset on VOUT, REFF and GATE.
That cured the nominal points, but about one mismatch sample in 600 still failed at some seed,
each time at another corner, and the KLU solver only moved the failures to other samples. What
holds is ngspice's rshunt option at 1 TOhm, which puts at most 2 pA on any node: with it, all
2,400 operating points of the dc bench's mismatch run (`signoff sim signoff/kanso_rail.toml dc
--samples 30 --seed S` for S = 0 to 3, five corners, 2026-12-25) converged, with the same worst
figures as without it to 3 uV, and the startup and func benches no longer fall back to a transient
operating point. The two are needed together: rshunt with the nodesets taken out still failed one
sample in 600 at seeds 1 and 2. The R4 test (EN held low) still sees no figure.

## Split sweep stopped on a missed row

`make split-sweep` stopped at a = 0 because `signoff sim` exits with 1 when a row is missed, and the
ota_gain row misses at every split. The script now accepts that exit code and instead checks that
each row it reads has one value for each run.

## Slower VIN ramps

The feed-forward scales with dVIN/dt, so a slower ramp leans on the release boost, which engages
only 40 mV above REF. A one-off run outside CI, with the ramp bench's ramp stretched to 50 us in a
copy (five corners, 20 uA and 2 mA, 2026-12-25), peaked at 1.365 V at ff_hot, 20 uA, over the
1.32 V that the 10 us row holds. A boost keyed nearer to REF helped in a trial (1.28 V with a
10 mV threshold) but deepened the release dip. The power-up hold below replaced both.

## The drawn core

`make layout` draws kanso_rail_core with layout/kanso_rail_core.py; `signoff run
signoff/kanso_rail_core.toml` finds no DRC error, an LVS match and an extraction, and the regulator's
benches now simulate that extraction (2026-12-25). What the drawing met:

- Area. The core is 268.8 um by 236.2 um, 0.0635 mm2, against the plan's 0.03 mm2. The four Cc units
  take 0.018 mm2 as planned; the blocks take more than the plan allowed: enable_ss lays its eight
  120 um soft-start rppd bars end to end (121 um by 73 um with its 52 um capacitor), and hm_ota
  stacks four rows (128 um by 67 um). Folding both would save area; no row depends on it.
- A block's ground reached only through the substrate. One version of the layout left hm_ota's GND
  pin without metal to the core's GND: its ptaps and NMOS sources met the other blocks' ptaps only
  through the substrate, and LVS matched it all the same, since the extraction joins every ptap
  through the substrate node. A metal-only connectivity check, run outside the project, found it;
  the layout now ties every block's GND on metal, and measure/substrate_ties.py (in `make
  kit-rules`) fails when any ptap is off the GND port's metal net.
- GATE's wiring. The extraction puts 233 fF on GATE, against the 40 fF estimate that the schematic
  carried (76 fF of it inside the pass device, between its gates and VIN). With it, the worst
  overshoot on the extraction is 251.9 mV (ss_hot, 1.8 V; CI at commit f6fba89), 1.9 mV over the
  250 mV that the schematic budget set aside, 48 mV under the specification's 300 mV. Nothing was
  changed for it: the budget was there to be spent by the extraction, and the limit holds.
- Two layouts built at once. The kit's PCell library writes a file of fixed name into the temporary
  folder while it loads and removes it after, so the two planted faults, built side by side, broke
  each other's build (FileNotFoundError on /tmp/bondpad_code_pre.py). Each run of the layout script
  now gets its own TMPDIR.

## A probe inside a block of the drawn core

The dc bench printed the OTA's tail headroom from v(xdut.xcore.xota.tail). On the extracted core
that net is xota_tail, flat, and ngspice stopped on the missing vector (`signoff help spec` says
inner nets are probed as in the schematic; a net two levels down was not mapped here). No row reads the figure,
and the ota bench prints the tail headroom on the block, so the dc bench no longer prints it.

## No phase crossing on the extracted core

On the extraction, at 20 uA, the loop's phase comes to -179.7 deg at 2.5 MHz, where the gain is
-35 dB, and turns back without passing -180 deg (tt, 1.5 V; `signoff run signoff/kanso_rail.toml`,
2026-12-25). The gain margin, defined at the phase crossings, then had no figure and the loop bench
gave none of its margins. Where the phase never passes -180 deg, the loop bench now prints the gain
margin at the frequency above the unity crossing where the phase comes nearest to -180 deg, and how
near (gm_phase_gap_deg; 0 where it does pass). That margin is smaller than the true one, which has
no crossing at all; the gain_margin row holds it to the same 10 dB.

## The project's kit-rule bench refused

measure/kit_rules.py measures LU.b and the wide-line spacing rules on the drawn GDS. As a command
bench of signoff/kanso_rail_core.toml (no_corners), signoff ran it and then dropped every figure:
"the command of bench kit_rules never read $SIGNOFF_NETLIST, so its figures are not this
circuit's". A layout measurement has no netlist to read, and reading one only to pass that test
would work round the tool, so the rows stay in the configuration, open in signoff/pending under
a 'tool:' reason, and `make kit-rules`, which CI runs before `signoff run`, fails on any violation.

## The model bench without scipy

The first run of the model bench (`signoff sim signoff/kanso_rail.toml model --corner tt`,
2026-12-25) stopped on `ModuleNotFoundError: No module named 'scipy'`. signoff starts the command
with the PATH it was given, and outside make that PATH finds the system python3, which has numpy
(enough for measure/post.py) but not scipy. The Makefile puts .venv/bin first on PATH, so `make
signoff` and CI find the fits' packages; a run by hand needs `PATH=$PWD/.venv/bin:$PATH` too.

## One-row tables refused

The next run stopped on pass_caps.txt: "fewer than two rows". The pass device's capacitances come
from an ac run at one frequency (1 MHz), and the OTA's supply current and the passives from an
operating point, each of which writes one row, while measure/waveforms.read_table asks for two or
more (a waveform). measure/model.py now reads these with its own reader, which asks for one row
or more and, after `op`, exactly one; each value must still be a finite number.

## A garbled capacitor value read as a number

The model bench sums the extracted wiring capacitors on GATE from $SIGNOFF_NETLIST. Its first
number reader let any letters follow a value, so the test's garbled `8.1x` read as 8.1 F, and the
test failed. The reader now takes only a SPICE scale (meg, t, g, k, m, u, n, p, f, a) and a unit
(F, Ohm, V, A, s) after the number, and anything else fails the bench.

## The model's overshoot is low

At every corner the model's undershoot was within 9% of the transistors' (model_undershoot holds
at most 20%), but its overshoot was 24 to 35% low (`signoff sim signoff/kanso_rail.toml model
--corner tt,ss_cold,ff_hot,ss_hot,ff_cold -j 3`, 2026-12-25: 130.6 mV against 200.6 mV at
ss_cold), and it had almost none of the release dip. The plan's OTA equation folded the release
boost into Ipu from the first millivolt (Ipu tanh(Gm Vd / Ipu), Ipu read at 400 mV with the boost
on), while the transistors pull up with the mirror's 2 uA until FB is 40 mV above REF and then keep
the boost on until the gate is past its light-load level. The project row model_overshoot (at most
20%, every corner) now judges it. Three tries, each `signoff sim signoff/kanso_rail.toml model
--corner tt,ss_cold,ff_hot,ss_hot,ff_cold -j 2` on the extraction, 2026-12-25:

- The mirror's pull-up (Ipu, 2 uA, the total at 400 mV less the boost switch's own current) plus a
  boost term, Iboost (1 + tanh((Vd - Vboost) / Wboost)) / 2, read from the same sweep (6 uA half on
  at 41 to 63 mV, 1.8 to 2.8 mV wide), made the overshoot lower still: 41% low at tt, 45% at
  ff_cold. A step with the OTA's inner nets probed (ss_cold, schematic) showed why. The boost's
  comparator node X is pulled down by a quarter of the REF side's current less 0.19 uA, 0.06 uA at
  most, so the boost comes 200 to 400 ns after FB passes its threshold (hm_ota alone, FB ramped
  at 30 to 300 mV/us) and goes as late; in the model it came at once, cut the peak short and was
  gone before the gate passed its light-load level.
- The fix is a lag on the boost's share, Tboost db/dt + b = the static share, fitted from hm_ota
  alone with FB ramped through the threshold and back at 0.1 V/us: the lag that puts the model's two
  half-current times where the transistors' are, through the inner poles' own lag. With Tboost
  from the leaf netlist (270 to 350 ns) the overshoot was 14 to 25% low (25.3% at ff_cold). The
  extraction puts 37 fF of wiring on X (15 fF of it to NUP, 9 fF to GATE), more than its devices
  do, and with that wiring hm_ota's boost comes 0.78 us after FB passes its threshold instead of
  0.28 us (tt, FB at 0.1 V/us). The ota decks now carry
  the wiring that the extraction puts on hm_ota's inner nets (read from $SIGNOFF_NETLIST, as the
  gate's already was), and the gate's wiring to those nets left Cota, since the block's output
  capacitance now holds it: Tboost 0.93 to 1.08 us, overshoot 5 to 12% low.
- The mirror's share was fitted as Gmu in Ipu / 2 [tanh((Gm - Gmu) Vd / (Ipu / 2)) + tanh(Gmu Vd /
  (Ipu / 2))], the pull-down's rest current going fast and the mirror's rising slowly, but every
  corner printed Gmu = Gm / 4, the fit's starting point: in amperes the residuals lay under the
  fit's tolerances. The fit now works in units of Ipu, and is held to Gmu <= Gm / 2 (the two
  halves trade places there). With Gmu at 10 to 16 uS the overshoot is 2.3 to 9.9% low and the
  undershoot within 2.0 to 5.7% (worst: overshoot at ff_cold, undershoot at ff_hot; at commit
  1b4e3d5). On the schematic (`--schematic`, which the bench now runs with no wiring) the same run
  gives 2.2 to 13.2% and 0.6 to 8.5%, both worst at ff_cold.
- The model now has the release dip, 1 to 24% under the transistors' on the extraction (127 mV
  against 168 mV at ss_cold), where the plan's equation had almost none. No row judges it.

Two failures of the bench's own code on the way: the lag fit first stopped on "the boost passes
half its current 0 times", because its upper bound of 1,000 times the inner poles' time constant
left the model's boost under half for the whole 3 us hold; the bound is now the hold. And
test_gate_wiring_known_answer passed whatever went into "other": pytest.approx adds an absolute
tolerance of 1e-12, which is larger than any femtofarad figure. The wiring tests now compare
relatively. The planted fault split_as_diode still fails model_undershoot (44.6% at ss_cold, in a
copy with the patch applied, same command, 2026-12-25).

## Output below ground at start-up

The datasheet's start-up curves (`make datasheet`, commit 0684fb6, 2026-12-25) show VOUT falling 11
to 37 mV below ground at 20 uA (ss_cold, 1.5 V, the deepest) and 4 to 5 mV at 2 mA, just before it
rises. When EN rises the gate leaves VIN for the pass device's threshold, and Cc, with Rz, couples
that fall onto VOUT, which the light load cannot hold up. The project row startup_floor now holds
the lowest output after the EN edge to -10 mV. Two attempts, each `signoff sim
signoff/kanso_rail.toml startup --corner tt,ss_cold,ff_hot,ss_hot,ff_cold --schematic -j 2` on
2026-12-25:

| attempt | change | worst floor |
|---|---|---|
| 0 | none (commit 47c74d2) | -36.7 mV, ss_cold, 1.5 V, 20 uA |
| 1 | the power-up hold alone, before the clamp went in | -36.7 mV, ss_cold, 1.5 V, 20 uA |
| 2 | an output clamp in enable_ss | -5.5 mV, ss_hot, 1.5 V, 20 uA |

The clamp is an NMOS from VOUT to GND that is on while the regulator is off and stays on after the
release until the pass device conducts. A PMOS of one pass-device finger, gated from GATE, tells
when that is: it carries a hundredth of the pass current against a 16 nA sink, so it trips at
about 1.6 uA of pass current, and a keeper then holds the clamp off until the regulator is off
again. Without the keeper a load release, which can take the pass current below that for a few
microseconds, would fire the clamp. The clamp also holds VOUT at GND while the regulator is held
off during a VIN ramp, where the pass device's leakage at low VIN had lifted it to 0.14 V.

## Load boost: a 0.5 uA rest tail lost the wake edge

The load boost (design review R21) adds a sense finger to the pass device, 0.5 um beside its 1000 um
(1/2000 of its width), whose current, taken by an NMOS diode in hm_ota, is copied onto PB, so that the tail, both
output branches and the release boost grow with the load. The first cut rested the tail at 0.5 uA
(PB leg 0.0625 uA), as the review's budget for the 4 uA stretch asks. On the schematic it read
4.03 uA of quiescent current at tt, but an undershoot of 214.2 mV at ss_hot, 1.5 V (`signoff sim
signoff/kanso_rail.toml step --corner tt,ss_cold,ff_hot,ss_hot,ff_cold --schematic --samples 0`,
2026-12-25), over the 200 mV schematic budget and the 180 mV stretch. The cause is the time scale of
the wake edge: the output reaches its lowest 0.4 us into the 1 us edge, when the load is at 0.8 mA,
and by then the boost has moved the tail by 0.04 uA, because the sense path starts from nanoamps
(the sense diode's node and PB each take some hundreds of nanoseconds to follow at 20 uA). Until
then the pull-down is at most eight times the resting tail. Three trials, each on a copy of the
netlists, at ss_hot, 1.5 V:
- a wake boost keyed on FB 23 mV below REF (the mirror of the release boost: a comparator on a
  REF load unit switching a 4 uA PB-fed sink onto OUT): 206.6 mV, 199.9 mV with a 12 mV threshold.
  Its comparator runs on 42 nA and switched 0.45 us into the edge, after the lowest point;
- a sense path with 1 um by 1 um diode units and the release source at L = 1 um (a faster PB) and
  twice the boost: 195.6 mV;
- Cc of 19.5 pF (three units) in place of 26 pF: 205.7 mV, and 8 deg less phase margin at 20 uA.
The undershoot follows the resting tail (the PB leg's length swept, the rest as then designed;
quiescent current at tt): 206 mV with a 0.5 uA tail (4.03 uA), 193 mV at 4.66 uA, 180 mV at
5.16 uA, 173 mV with a 1.0 uA tail (5.48 uA) and 146 mV with a 1.6 uA tail. The wake
boost was taken out (fewer parts), the tail went back to 1 uA for a first cut (commit 96f5005,
4.84 uA at tt, 172.8 mV), and the quiescent current was saved elsewhere: the REF-side sink into the
PMOS mirror has four units and the mirror is 1:2 (0.5 uA less, the pull-up unchanged; the pull-up
path carries an eighth of the Gm, and the phase margin moved by 0.2 deg), and the PB leg feeds a
1:8 tail (0.125 uA less). The 4 uA stretch stays missed: with a 1 uA tail, a 1 uA output branch
and a 0.5 uA NUP branch beside the fixed 2.05 uA and the 0.1 uA set aside for the power-up replica,
this OTA cannot go much under 4.7 uA; less needs a wake mechanism that acts within 0.3 us of the
edge (the kick below did, and broke the start-up).

The NUP mirror at 1:2 doubled what the supply-ramp feed-forward's 24 copies pulled up (about 66 pF
worth of dVIN/dt instead of 33 pF); the feed-forward has since gone with the power-up hold (below).

## Wake kick: the regulator no longer started

What acts within 0.3 us of the wake edge is the common source: when FB falls below REF, TAIL follows
it down at once, while a rise of FB leaves TAIL to the REF side. A capacitor from TAIL to PB (a wake
kick) pulls PB down with it, so the tail grows on the wake edge alone. At ss_hot, 1.5 V, on copies
of the netlists at 96f5005 (`signoff sim signoff/kanso_rail.toml step --corner ss_hot --schematic
--samples 0`, 2026-12-25): 161.1 mV with 1 pF, 158.0 mV with 2 pF, against 172.8 mV. Traded for
current (the PB leg 22 or 24 um long in place of 18 um; quiescent current at tt): 2 pF, 171.3 mV at
4.36 uA; 8 pF, 172.8 mV at 4.17 uA. But with 8 pF and the 24 um leg, the five-corner runs on the
schematic (`signoff sim signoff/kanso_rail.toml BENCH --corner tt,ss_cold,ff_hot,ss_hot,ff_cold
--schematic -j 2`, 2026-12-25) found the output still at 0 V at the end of every startup and latebias
run, the func run unsettled at 2 mA (252 mV peak to peak at tt), and one ramp run unsettled (ss_cold,
20 uA). The cause is the capacitor's charge at enable: in power-down PB sits at VIN and TAIL near
0.45 V, in regulation PB is 0.05 V under TAIL, so the capacitor must swing by about 1.4 V, and only
the PB leg (0.09 uA) can move PB against it: 11 pC, over 100 us. Smaller capacitors only shorten
it: with 1 pF (leg 22 um) and 0.5 pF (leg 20 um), startup_settle read 40.4 and 24.7 us at ss_cold, 1.5 V, 20 uA (limit
20 us). The kick was taken out; the circuit is that of commit 96f5005. A kick that works needs
its capacitor held at its operating voltage in power-down (a switch on EN_I, which hm_ota does not
have), or a start-up path for PB.

## Load boost: the shelf rose at 2 mA

With the boost (tail 1 uA at rest, 1.3 to 2 uA at 2 mA), the gain margin fell to 9.7 dB at ff_cold,
1.8 V, 2 mA (`signoff sim signoff/kanso_rail.toml loop --corner tt,ss_cold,ff_hot,ss_hot,ff_cold
--schematic --samples 0`, 2026-12-25), under the 10 dB row and the 12 dB schematic budget: above the
Rz Cc zero the loop gain is beta Gm Rz (design review R22), and Gm had grown by half. A smaller Rz
(7.35 kOhm) gave 12.9 dB but 49.4 deg at ff_hot, 1.8 V, 20 uA, next to the 48 deg budget. The fix is
the review's: a triode PMOS beside the rppd Rz whose gate is set by a PMOS diode sourced at VOUT,
which carries an eighth of the sense current, so its conductance follows the load and not VIN. At
20 uA the diode carries nanoamps and the triode device is off, so the 20 uA loop is as before.
With one boost copy and six triode units the gain margin was 13.5 dB; the design has two copies
(the tail about 2 uA at 2 mA, which takes the overshoot from 213 to 197 mV at ss_hot, 1.5 V) and
twelve units: 13.8 dB.

## The NFB pole at the rest point

The rest point keeps a = 0.75 and eight pull-down units, so (1 - a) / (M_d (1 + M_d)) is today's,
0.25 / 72. The NFB pole against the 20 uA crossover, by hand from the operating point of the loop
bench at 20 uA (gm of the FB-side diode over the cgg of the diode and eight pull-down units, plus
about 20 fF of drain junctions), is in the table; it stays more than ten times the crossover at
every corner.
From the loop runs of `signoff sim signoff/kanso_rail.toml loop --corner
tt,ss_cold,ff_hot,ss_hot,ff_cold --schematic` on the netlists of commit 96f5005, 2026-12-25:

| corner | vdd (V) | tail (uA) | gm of the diode (uS) | C on NFB (fF) | NFB pole (MHz) | crossover (kHz) | ratio |
|---|---|---|---|---|---|---|---|
| tt | 1.5 | 0.97 | 2.82 | 135 | 3.32 | 218 | 15.2 |
| tt | 1.8 | 0.98 | 2.87 | 136 | 3.36 | 225 | 14.9 |
| ss_cold | 1.5 | 0.92 | 3.07 | 137 | 3.56 | 225 | 15.8 |
| ss_cold | 1.8 | 0.94 | 3.13 | 138 | 3.60 | 233 | 15.4 |
| ff_hot | 1.5 | 1.02 | 2.43 | 134 | 2.88 | 202 | 14.3 |
| ff_hot | 1.8 | 1.04 | 2.47 | 135 | 2.91 | 207 | 14.1 |
| ss_hot | 1.5 | 0.99 | 2.32 | 129 | 2.86 | 192 | 14.9 |
| ss_hot | 1.8 | 1.01 | 2.36 | 130 | 2.89 | 197 | 14.7 |
| ff_cold | 1.5 | 0.95 | 3.24 | 143 | 3.59 | 240 | 15.0 |
| ff_cold | 1.8 | 0.97 | 3.29 | 144 | 3.63 | 249 | 14.6 |

The sense finger's drain sits on the sense diode (about 0.6 V), not at VOUT, so its share drifts
with dropout: at 2 mA it carries 1/1325 (ff_cold, 1.5 V) to 1/1688 (ss_cold, 1.8 V) of the load,
slightly more at 1.5 V than at 1.8 V, and at ss_hot, 1.5 V, 2 mA it still gives 1.21 uA and a
2.14 uA tail (same runs). The boost does not collapse at dropout; it grows a little.

## The drawn core no longer matched

After the load boost went into the netlists, `make test` failed its R4 test
(tests/test_benches_off.py, psrr and loop with EN low, 2026-12-25, commit 1b0fd4c): ngspice stopped
on `.nodeset syntax error` for v(xdut.xcore.reff). The benches that do not say --schematic simulate
the drawn core's extraction, and signoff names its nets after the schematic's only where the layout
matches it. With the layout behind the netlists every extracted net was anonymous, no nodeset found
its node, and every regulator bench on the extraction failed. layout/kanso_rail_core.py now draws
the new circuit, and LVS matches again. What the redrawing met (`make layout`, `signoff run
signoff/kanso_rail_core.toml --only drc,lvs` and `make kit-rules`, 2026-12-25):

- The sense finger sits between the pass device's second and third PCells, one PCell gap from
  each, so that it sees the array's surroundings; the PCells after it moved 2.3 um. Its drain
  leaves on Metal2 past the VOUT strap, with no via to it, across Rz and under the Cc to a SENSE
  track in the channel.
- The triode Rz became its own leaf, tracking_rz, drawn in the upper row with its PMOS well on VOUT.
  Its CC_ZERO pin reaches Rz's lower end through a CC_ZERO track and a Metal2 drop beside the pass
  device.
- Two Metal4 columns crossed. enable_ss grew under bias_mirror, and a column of bias_mirror's VIN met
  one of enable_ss's REFF: LVS found VIN, REFF, BIAS_EN and ENB as one net, while DRC was clean. The
  script now checks every column against those already drawn, and steps an upper-row block right
  until none meets.
- The soft-start capacitor's two tracks were at fixed heights, which the new rows of enable_ss
  used too; they now take heights where no row's track runs.
- LU.a failed on the long PMOS references of the release comparator (P+ 20 um and more from the
  row's end ties), and `make kit-rules` found one N+ area 23 um from a ptap (the 32 um clamp
  detector sink in enable_ss). Ties between the groups of those rows put the worst LU.b distance at
  17.3 um, and DRC is clean.
- The core is 297.4 um by 259.5 um (0.0772 mm2) against 0.0635 mm2 before: enable_ss now holds
  three NMOS rows, one device 32 um long, and a PMOS row of 16 devices, two of them 16 um long, with
  22 spines. The plan's aim of 0.05 mm2 for the placed cell is not met; folding the long devices
  into rows of their own would take some of it back, and was not tried.

The softstart bench copies hm_ota's replica beside enable_ss, and its copy kept the tail width of
the first hold (0.5 um) after the replica's tail had doubled to keep 62 nA at the load boost's
smaller PB. The replica then carried 31 nA against the comparator's 31 nA, the first enable released
late at the hot corners, and softstart_tau read 3.85 us at ff_hot against 3.5 us (`signoff sim
signoff/kanso_rail.toml softstart --corner tt,ss_cold,ff_hot,ss_hot,ff_cold`, 2026-12-25). With the
copy at hm_ota's width the row reads 2.29 us at worst (ss_hot).

One operating point of the loop bench, over mismatch at a corner that no mismatch row runs
(ss_cold, 1.8 V, 20 uA, sample 4 of 30, on the extraction), failed every homotopy and ngspice's
transient operating point settled at 0.715 V, so the bench gave no figure. The loop's mismatch
rows run at tt, ff_hot and ff_cold, where all their points converge; this one was not looked into.

## Power-up hold

With EN tied to VIN, the output followed VIN until the OTA had headroom, and the loop then woke
with the gate far from its level: a 50 us ramp peaked at 1.365 V (ff_hot, 20 uA). The regulator
now counts as off (gate pull-up on, soft-start discharged) until a replica of the OTA's REF side
says that the loop can act. The replica was first an eighth of a tail unit over an eighth of one
pair finger at half the finger's current (a quarter of a tail unit since the load boost halved the
current of PB's diode), gated from the VREF pin, at the end of netlist/hm_ota.spice. Its pair
device runs at four times the pair's current density, so it needs about n U_T ln 4 more headroom
than the OTA: its tail has 64 mV less drop than the OTA's at ss_cold and 81 mV less at ff_hot (dc
bench, 1.5 V, 20 uA). Its current leaves on READY_I for a comparator in enable_ss, which
releases when the replica passes half its current and clears when it falls below a quarter.
bias_mirror now runs from EN alone (BIAS_EN), so the replica has bias while the regulator is held
off. EN low, or VIN below the replica's headroom, clears it. With no bias at all, the comparator's
leakage device reads not ready. The bias the bench's 20 MOhm leaks into the pin while the 1 uA is
late is enough for it, since it compares two currents that both scale with the bias; the latebias
rows show that this start is safe (1.211 V and 9.5 us at worst).

What the ramps gave on the way, each from `signoff sim signoff/kanso_rail.toml ramp --corner
tt,ss_cold,ff_hot,ss_hot,ff_cold --schematic -j 2` (2026-12-25):

- The gate sagged during the hold. Bias runs while the regulator is held off, REFF sits at VREF
  (the soft-start capacitor is shorted, its bottom plate open), and FB is low, so the OTA pulls
  the gate down with its full 8 uA. The 2 um pull-up had only VIN - |Vtp| of drive at low VIN and
  let the gate fall to 0.3 V at VIN = 0.9 V (ss_cold, 20 uA, 10 us). The pull-up is now 8 um wide.
- The 10 us ramp settled 20.1 us after its start at ss_cold, 1.5 V, 2 mA, since the replica releases
  only near the top of that ramp (VIN = 1.43 V) and the soft-start then takes its full time. The
  soft-start capacitor went from 4.06 to 3.2 pF (tau 2.2 to 1.7 us), and the row reads 18.5 us
  (softstart_tau 2.04 us at ss_cold).
- The 1 ms ramp, run with a 2 us longest step, stopped on a too small step at ff_cold, 1.5 V, 2 mA
  where the hold releases, and with 500 ns once at ff_cold, 1.8 V, 2 mA. The bench now takes
  200 ns at 1 ms (20 ns up to 100 us, as before), and all 60 runs finish. Rerun with a 20 ns step,
  two 1 ms points gave the same figures to 0.01 mV (ff_hot, 1.8 V, 20 uA: peak 1.2370 V, settled
  1.2006 V; ff_cold, 1.8 V, 2 mA: 1.2023 and 1.2001 V; both settled before VIN reached vdd) and took
  66 and 67 s of CPU against 6.6 and 6.8 s. The 60 ramp runs take 265 s of CPU, 137 s on two cores.
- Operating points. The first comparator read ready when READY_I, pulled up by the replica against
  a 31 nA sink, was high. The dc bench then fell back to a transient operating point in 10 of its
  20 points and printed 1.097 V at ss_cold, 1.5 V, 2 mA, and the step bench's operating point failed
  at tt and ff_cold, 1.8 V. ngspice's gmin steps pull every node towards ground, which there meant
  not ready and the regulator off, so each homotopy had to jump from off to on. Nodesets on the
  comparator's nodes did not help. The replica's current now feeds an NMOS diode whose copy pulls
  NREADY down against PB copies, so ground is the ready state, and every point of the dc, step and
  loop benches converges without the fallback. The replica runs at 62 nA into the diode, which
  with the comparator's 16 nA and the clamp detector's 16 nA raised the quiescent current by
  0.11 uA (6.09 against 5.98 uA at tt, `signoff sim signoff/kanso_rail.toml iq --corner tt
  --schematic` on this design and on commit 47c74d2).

Without the feed-forward (C_ff, the FFN diode, its keeper and the 24 copies in hm_ota) every ramp
row of that time (10 us, 50 us, 1 ms) still held, so it was taken out: on a copy without it, the ramp bench at the five corners, vdd
1.5 and 1.8 V, 20 uA and 2 mA and all three ramps (`signoff sim signoff/kanso_rail.toml ramp
--corner tt,ss_cold,ff_hot,ss_hot,ff_cold --schematic -j 2 --samples 0`, 2026-12-25) peaked at
1.237 V (ff_hot, 1.8 V, 20 uA, 1 ms) and settled within 18.5 us (ss_cold, 1.5 V, 2 mA, 10 us), and
the latebias bench gave 1.211 V and 9.5 us.

Two one-off checks of the hold (2026-12-25, on the schematic):

- Bias gone. On a copy of the latebias deck, 20 uA, with the bias pin's 20 MOhm raised to 1 TOhm
  and the 1 uA taken away 40 us after the enable, the output at ff_hot, 1.8 V drifted from 1.2006
  to 1.180 V over 160 us, and the hold then cleared (about 250 us after the bias went), turned the
  regulator off and clamped the output. At ss_cold, 1.5 V it had not cleared 2 ms later (NREADY at
  0.09 V), while the output, with every node frozen but for leakage, stayed at 1.195 V. The clear
  rests on the comparator's leakage device, so with the bias gone it is slow, and slowest cold:
  open.
- Mismatch. With the clamp's first latch, the dc bench over mismatch (`signoff sim
  signoff/kanso_rail.toml dc --corner tt,ss_cold,ff_hot,ss_hot,ff_cold --schematic -j 2 --samples
  30`, 600 points) met vout_dc_mismatch
  (1.1849 to 1.2150 V), but 3 of the 600 operating points fell back to ngspice's transient
  operating point (sample 8 at ss_cold and ff_cold, 1.5 V, 20 uA, both 1.1902 V; sample 24 at
  ss_cold, 1.5 V, 20 uA, 1.1999 V), whose figures are not quite settled (REFF at 0.594 V). In
  sample 8 the gmin steps completed once the clamp or its keeper was taken out: the keeper then
  held DETECT high, so its latch was a jump in the homotopy, as the first comparator had been. The
  latch now keeps its state on DONE_N, pulled low by DETECT and held low by a keeper, set high
  while off, so low is the done state, and the same run converged at all 600 points without the
  fallback (1.1823 to 1.2182 V).


## The model follows the load boost and the power-up hold

measure/model.py passed 1/N = 0 and V_ready = 0, so the model had neither the load boost nor the
hold. Both are now fitted at each corner. 1/N is the growth of hm_ota's tail (xmp_tail1 to 4) per
ampere of pass current, from pass_device's sense finger on hm_ota's SENSE with bias_mirror, the
gate swept from the 2 mA level to VIN (pass device off), drain at 1.2 V. V_ready is the VIN at
which EN_I rises, from enable_ss, hm_ota and bias_mirror with the bench's bias and reference
sources, EN tied to VIN, VIN ramped from 0 in 1 ms. What failed on the way, each run `signoff sim
signoff/kanso_rail.toml model --corner tt,ss_cold,ff_hot,ss_hot,ff_cold -j 2` on the extraction
unless it says otherwise, 2026-12-25:

- The bench stopped in its passives deck at commit 6c6783e: "Too few parameters for subcircuit
  type enable_ss". The deck still gave enable_ss its seven old ports. It now gives all twelve. In
  each copy the hold has let go (0.25 uA into READY_I, four times the replica's current), and PB
  and IBIAS come from one bias mirror.
- The release reader stopped at ss_cold with "EN_I is 61% of VIN at 0.50 V". Below the hv
  thresholds the logic has no levels. The reader now starts at 0.8 V, where EN_I is under 0.01%
  of VIN at every corner.
- With the fitted 1/N and V_ready, both rows held, but the model's overshoot was 3.8 to 17.0% high
  (221.0 mV against 188.9 mV at ff_hot) and its undershoot 6 to 7% low at the cold corners. The
  tail follows the pass current through PB, a large gate area (the tail units and the boost's
  48 um source) on a diode carrying 0.13 to 0.3 uA. With the gate stepped from the 20 uA level to
  the 2 mA level in 0.1 us and back, the transistors' tail rose and fell with a time constant of
  0.47 to 0.62 us. In the model it followed the pass current at once, so on release the pull-up
  lost its boosted bias too soon. The model's tail now follows through a first-order lag,
  Tsense ds/dt + s = Ipass / (N I0), k = 1 + s (model/kanso_rail.va, one inner node). Tsense is
  fitted from that step: for a first-order lag, the area between the static tail and the lagged one
  over an edge is Tsense times the change. On the rising and falling edges the two areas give the
  same Tsense to within 1% at every corner. The release boost is a PB copy (xmp_bsrc), so the
  model now scales it by k too. On its own that moved the ff_hot overshoot only from 17.03 to
  16.69%.
- The lag fit first printed -2.4 to -122 ms: it added the signed areas of both edges, whose changes
  cancel. The model's run then stopped on "Parameter tsense is out of bounds". The fit now adds
  their sizes.
- On the schematic (`--schematic`), the release deck stopped at ss_cold on a too small step at
  the release (VIN 1.343 V, node ibias), with a 200 ns and with a 100 ns longest step; 50 ns and
  20 ns finished. Released with FB at GND, the OTA pulls down a gate that had nothing of the core's
  load on it. The deck now has Cc on the gate as the netlist gives it. With it the 200 ns run
  finishes, at the same V_ready to 1 uV as the 20 ns run without it.

The release is the comparator latch's edge, sharper than the ramp resolves, so W_ready sits at its
least value, 1 mV, at every corner. That is a 150th of the hold's margin at the lowest supply
(V_ready 1.343 V at ss_cold, 1.5 V). The fitted values: 1/N = 1/1836 (ss_cold) to 1/1403
(ff_hot), Tsense 473 ns (ff_cold) to 617 ns (ss_hot), V_ready 1.076 V (ff_hot) to 1.343 V
(ss_cold). The model's tail, I0 + Ipass / N, is within -4.9% (ff_hot) to +0.3% of the
transistors' at 200 uA. The model does not have tracking_rz: its Rz is the rppd alone. Its release
dip is still 42 to 46% smaller than the transistors' (61 to 82 mV against 105 to 138 mV), and no
row judges the dip.

Figures, at commit f5e4846, 2026-12-25, model against transistors, in % of the transistors' figure:
`PATH=$PWD/.venv/bin:$PATH signoff sim signoff/kanso_rail.toml model --corner
tt,ss_cold,ff_hot,ss_hot,ff_cold -j 2` on the drawn core's extraction (`make venv
build/lvs/kanso_rail_core.spice build/model/kanso_rail.osdi build/gds/kanso_rail_core.gds` first),
and the same with `--schematic`:

| row (at most 20%) | tt | ss_cold | ff_hot | ss_hot | ff_cold |
|---|---|---|---|---|---|
| model_undershoot, extraction | 2.10 | 1.70 | 5.57 | 4.18 | 2.36 |
| model_overshoot, extraction | 3.51 | 6.98 | 2.50 | 1.45 | 6.25 |
| model_undershoot, schematic | 2.77 | 6.69 | 0.82 | 0.36 | 8.02 |
| model_overshoot, schematic | 2.84 | 8.03 | 4.41 | 0.14 | 8.35 |

The planted fault split_as_diode is still caught. On a copy with tests/faults/split_as_diode.patch
applied (same command, extraction, code of f5e4846), model_undershoot read 23.8 to 29.2% (ss_cold
worst), against 44.6% with the model at 1b4e3d5.

## Brown-out (open, no row)

No row judges a supply that dips and comes back, so one-off runs outside CI looked at it: a copy of
the ramp deck on the schematic (commit 4195c83, 2026-12-25), 20 uA, EN tied to VIN, VIN at 1.8 V
falling in 10 us to a dip level, held 20 us, and back to 1.8 V in 10 us.

| corner | dip to | hold cleared | highest output after the dip |
|---|---|---|---|
| tt | 1.0 V | yes | 1.223 V |
| tt | 1.2 V | no | 1.277 V |
| tt | 1.3 V | no | 1.255 V |
| tt | 1.4 V | no | 1.224 V |
| ff_hot | 1.1 V | yes | 1.306 V |
| ff_hot | 1.2 V | no | 1.254 V |
| ff_hot | 1.3 V | no | 1.238 V |

The hold clears only once the replica falls to a quarter of its current, so a dip that leaves VIN
above about 1.1 V keeps the regulator enabled, and the output follows VIN down and the loop catches
it on the way back. Every peak stayed under 1.32 V, the closest 14 mV under it (ff_hot, 1.1 V);
the other corners, 2 mA and other dip depths were not run.

Rerun on the extracted core with the feed-forward (2793fff, 2026-12-26), with sharper edges and
deeper dips: a copy of the ramp deck (build/oneoff/dip.sp, not kept) with EN tied to VIN, VIN up in
10 us, held to 60 us, down to the dip in 1 us, held 30 us (300 us where named) and back in 1 us,
`signoff sim` on a configuration that includes signoff/kanso_rail.toml and adds that deck, at the
corner's own supply (1.8 V, and 1.5 V at ss_cold as well). "Set" means EN_I stayed at VIN through the
dip, so the regulator was still enabled when VIN came back:

| corner | dip to | hold | highest output after the return, 20 uA / 2 mA |
|---|---|---|---|
| tt | 1.2 V | set | 1.689 / 1.561 V |
| ff_hot | 1.2 V | set | 1.724 / 1.523 V |
| ff_cold | 1.2 V | set | 1.672 / 1.565 V |
| ss_cold, 1.5 and 1.8 V | 1.2 V | cleared | 1.2001 / 1.2002 V at most |
| every corner run | 0.9 V | cleared | 1.2008 V at most |
| tt | 0.5 V | set | 1.1999 / 1.2374 V |
| ff_hot | 0.5 V | cleared | 1.1999 / 1.2004 V |
| ff_cold | 0.5 V | set | 1.5643 / 1.2783 V |
| ss_cold, 1.8 V | 0.5 V | set | 1.4364 / 1.2202 V |
| ss_cold, 1.5 V | 0.5 V | set | 1.2527 / 1.2044 V |
| tt, 300 us | 0.5 V | cleared | 1.1999 / 1.2001 V |
| ff_hot, 300 us | 0.5 V | cleared | 1.1999 / 1.2004 V |
| ff_cold, 300 us | 0.5 V | set | 1.2001 / 1.2004 V |

A dip to 1.2 V leaves VIN above the level at which the replica falls to a quarter of its current at
tt, ff_hot and ff_cold, so the regulator stays on in dropout with its gate pulled to GND, and the
gate cannot climb the 1.3 V back to its level within the 1 us return: the output follows VIN up.
The feed-forward can lift it by about 33/26 of VIN's 0.6 V rise (an estimate from its gain; the
gate was not probed), short of that. At 0.5 V VIN is below every threshold, the comparator has no logic levels, and whether the
hold is still set on the return depends on the corner and how long the dip lasts. A dip below the
input range that returns in 1 us has thus been seen to take the output above 1.32 V; a dip to 0.9 V
cleared the hold and restarted cleanly everywhere it was run. No row judges this: VIN under 1.5 V is
outside the specification's range.

## The hold released and cleared on a slow ramp

The datasheet's VIN-ramp curve (`make datasheet`, commit f0b9937, 2026-12-25) showed the output at
ff_hot, 1.8 V, 20 uA on the 1 ms ramp going up to about 1.1 V and back to 0 V several times before
it held, while every ramp row was met (the peaks stay under 1.32 V). On a copy of the ramp deck with
the hold's nodes saved (the schematic at ff_hot), the hold released at VIN = 1.076 V, the output
rose in dropout with the gate near 0.35 V, and PB fell from 0.45 to 0.25 V: the sense finger,
saturated while the pass device was in triode, fed the load boost, and the comparator's
references, copies of PB, grew while the replica, at the edge of its headroom, could not follow.
NREADY rose, the regulator turned off, the clamp pulled the output down, PB recovered, and the hold
released again. Holding the sense share to 1/2000 would not have been enough, since 2 mA of load
still doubles PB, which takes n U_T ln 2 of the replica's headroom, about the whole hysteresis.

The ramp bench now prints `starts`, the number of times the output rises through 0.6 V
(measure/waveforms.py, rising_crossings, which counts a rise again only after a fall of 50 mV
below the level), and the project row ramp_starts holds it to 1 at ramps of 10 us, 50 us, 200 us and
1 ms, 20 uA and 2 mA, vdd 1.5 and 1.8 V, five corners. On the circuit of 663985e, on its
extraction (`signoff sim signoff/kanso_rail.toml ramp --corner tt,ss_cold,ff_hot,ss_hot,ff_cold
-j 7`, with the new row and post script, 2026-12-25), 7 of the 80 points missed it:

| corner | load | ramp | starts at 1.5 V | starts at 1.8 V |
|---|---|---|---|---|
| ff_hot | 20 uA | 1 ms | 3 | 3 |
| ff_hot | 2 mA | 1 ms | 6 | 5 |
| ff_hot | 2 mA | 200 us | 2 | 1 |
| ss_hot | 2 mA | 1 ms | 3 | 2 |

The attempts at a comparator that the boost cannot clear, each taken as far as the runs named:

| attempt | change | what it gave |
|---|---|---|
| 1 | the references from a 16 nA leg of the bench bias (IBIAS, 0.5 um by 32 um) into a PMOS diode of their own (PREF, 1 um by 16 um), switched by BIAS_EN; the replica's tail still on PB | the ramp deck released once and never cleared, and `signoff sim ... ramp startup latebias softstart iq func --schematic` held every row at the five corners; but in CI (commit f741731) `make typical` found the loop bench's operating point at tt, 1.5 V, 200 uA at 0.663 V (no figure) and the dc bench's at 1.1948 V. Taken out |
| 2 | as 1, with the replica's tail on PREF too | the nominal operating points converged again, but 82 of the dc bench's 600 mismatch points fell back to the transient operating point (22 of 30 at ss_cold, 1.5 V, 20 uA) and vout_dc_mismatch read 0.874 to 1.474 V on the schematic. Taken out |
| 3 | as 1, with the leg and diode at the bias mirror's PB leg and diode (2 um by 18 um into 2 um by 4 um, 0.125 uA), the references still 16 nA each; and the comparator's leakage device gated from BIAS_EN | kept: below |

What attempt 1 met, on a copy of the loop run at tt, 1.5 V, 200 uA on its extraction: every
homotopy (dynamic and true gmin stepping, source stepping) failed, and ngspice's transient
operating point stopped short of the settled state. The circuit has that state: a 200 us transient
settled at 1.2004 V, and with every node's settled voltage as a nodeset the operating point
converged at once. Neither the hold's hysteresis nor the load boost made the difference (the
homotopy failed as well with the REF2 switch or the boost's copies taken out). It converged with
the references on PB, with no references at all, and with PREF's leg and diode at 0.125 uA in place
of 16 nA. Why the weaker diode defeats the homotopy was not found. The stronger one costs 0.13 uA
of quiescent current.

Attempt 3 first left the comparator's leakage device gated from VIN, and startup_settle read 15.35
us at ss_cold, 1.5 V, 20 uA against 12.76 us (extraction). With EN low the hold's currents are all
off and NREADY rests low, so each enable released at once; then the references, on a small node,
came up within a microsecond, while the replica waited for PB, which falls through its 0.125 uA leg
across the tail's and the boost source's gates (about 4 us at ss_cold). The hold cleared about 4 us
after the enable and released again 2 us later. The leakage device's gate is now BIAS_EN, so NREADY
sits at VIN while the bias is off and each enable waits for the replica once. That wait is the cost
of this design: the release now comes when PB has settled, where before it came at the enable edge,
so startup_settle reads 15.37 us at ss_cold, 1.5 V, 20 uA and latebias_settle 15.47 us (extraction;
12.76 and 12.83 us before), and softstart_tau, which counts from the EN edge, 2.63 us at ss_cold
(enable_ss's schematic; 2.29 us at worst before, ss_hot). The same lag moves the release on the 10
us ramp later: ramp_settle reads 19.26 us at ss_cold, 1.5 V, 20 uA against 18.96 us, 0.74 us inside
the limit. A start leg that pulls PB down faster at each enable, as the plan for a lower rest bias
asks (design review R27), would take this back.

Figures of attempt 3, each on the extraction at commit 24bcfb6, 2026-12-25, `signoff sim
signoff/kanso_rail.toml BENCH --corner tt,ss_cold,ff_hot,ss_hot,ff_cold -j 7`:

- ramp: starts 1 at all 80 points; peak 1.2417 V (ff_hot, 1.5 V, 20 uA, 200 us); settled within
  19.26 us (ss_cold, 1.5 V, 20 uA, 10 us).
- Operating points: with `--samples 30`, none of the dc bench's 620, the loop bench's 330 and the
  psrr bench's 160 points fell back to the transient operating point (at 663985e, one of the dc
  bench's did).
- The wake step 2 us after the release: on copies of the 1 ms, 20 uA ramp deck at the five corners
  and both supplies, a 600 Ohm load (2 mA at 1.2 V) switched onto the output by a bench-side hv
  NMOS with a 1 us gate edge, 2 us after EN_I rose (VIN 1.08 V at ff_hot to 1.35 V at ss_cold): one
  start at all ten points, the lowest output after the step -4 mV (ss_cold) to 0.20 V (ff_hot), the
  output settled at 1.2002 to 1.2003 V.
- The model bench fits V_ready 1.076 V (ff_hot) to 1.343 V (ss_cold), as before; model_undershoot
  5.36% at worst (ff_hot) and model_overshoot 7.49% (ss_cold).
- quiescent 5.07 uA at tt (4.94 uA before); ground_current 11.44 uA at worst (ff_hot, 1.8 V, 2 mA).

The drawn core grew to 81,580 um2 (77,175 um2 before) with the reference leg, its switch and
diode in enable_ss's rows. With the bias gone the hold still clears only through the leakage
device, which was not rerun.

## The wake detector and the halved rest bias

The 4 uA stretch needs the resting tail at 0.5 uA (design review R26), and at 0.5 uA the wake edge
is lost unless something acts within the 0.4 us to the lowest point. The circuit now does it with a
detector on VOUT (netlist/wake_detector.spice): a 2 pF cap_cmim from VOUT to the source of a
common-gate NMOS resting at 31 nA, whose current, mirrored 1:2 into hm_ota's NFB, the pull-down
multiplies by eight onto the pass gate. A sag of dV raises it by exp(dV / n U_T) whatever the tail
is doing, so it is budgeted by its turn-on: ten times at 80 to 95 mV. Unless named, each run below
is on the schematic, `signoff sim signoff/kanso_rail.toml BENCH --corner CORNERS --schematic
--samples 0`, on the netlists on the way from fdae247 to the commit that adds this note,
2026-12-25; the step at ss_hot, 1.5 V.

What failed on the way, in order:
- The rest bias halved alone (PB leg and the hold's reference leg 2 um by 36 um, 62 nA): 3.61 uA
  at tt, an undershoot of 225.4 mV, and startup_settle 22.8 us at ss_cold, 1.5 V, 20 uA (limit 20),
  as R27 foretold.
- With the detector's sink a current source, startup_settle read 29.7 us at ss_hot, 1.5 V, 2 mA:
  start-up lifts the coupled node by 1.2 V, the detector turns off, and 31 nA takes 80 us to pull
  2 pF back; meanwhile its cancel units kept sinking 62 nA from NFB and the output sat 30 mV low.
  The sink is now a diode of the same size, which pulls the node back within microseconds.
- Without the cancel units (two NMOS units taking back the injection's resting 62 nA from NFB) the
  output read 1.2307 V at ff_hot, 1.8 V, 2 mA; with them 1.2012 V at worst.
- A start leg on PB switched by enable_ss's DONE_N alone gave 17.1 us from EN, but on the 10 us VIN
  ramp DONE fires at the release, so the leg cleared at once and the output slewed at 0.115 V/us
  (ramp_settle 22.1 us at ss_cold, 1.5 V, 20 uA). A FB-low comparator in hm_ota (half a PB diode
  against one REF load unit: high while FB is about 35 mV or more below REF) now switches the leg
  too; 19.6 us.
- The same leg keyed also on FB high (the release comparator's X, inverted): release_dip rose from
  48.6 to 111.3 mV (ss_hot, 1.8 V) and a ramp run stopped on a too small step. Taken out.
- ngspice stopped with "Timestep too small" where the hold's latches snap (READY's at the release,
  DONE's as VIN comes up): one or two of the 80 ramp points in a run, a different one after each
  change (ff_cold at 1.5 or 1.8 V, tt, 2 mA or 20 uA, 50 us to 1 ms). A longest step of 100 ns in
  place of 200 ns moved the failure to another point; MOS capacitors of about 20 fF on NREADY and
  READY ended it for a while, then a third was needed on REF2; cshunt=1e-15 (1 fF on every node)
  cleared two of the failing decks and not a third. trtol=1 in place of ngspice's default 7 (the
  configuration's [spice] options) ran all three failing decks and every ramp run since, at about
  1.5 times the run time; the MOS capacitors were taken out again.
- On the extraction (`signoff sim signoff/kanso_rail.toml ramp --corner tt,ss_cold,ff_hot,ss_hot,
  ff_cold -j 4`, the core as first redrawn), ramp_settle read 21.17 us and then, without the MOS
  capacitors, 20.69 us at ss_cold, 1.5 V, 20 uA, 10 us (17.3 us on the schematic), and start-up 3 us
  later than on the schematic. The release came 2.7 us later: NREADY carries 46 fF of extracted
  wiring against a few fF of gate, and at the halved currents (the replica 31 nA against
  references of 8 nA each) it took microseconds to fall; and PB fell slower through its leg, most
  of its capacitance the release source's 48 um by 4 um gate. The fixes: the replica and its
  references back at their former currents (62 nA, 16 nA each; 0.04 uA more at rest), the release
  source at 12 um by 1 um (the same W/L, a sixteenth of the gate; overshoot 211.7 to 223.2 mV on the
  schematic), and the start leg at twice the PB leg (125 nA; start-up 12.3 to 9.7 us at ss_cold, 1.8
  V, 20 uA). On the extraction: ramp_settle 17.74 us, startup_settle 10.43 us.
- A faster soft-start (1.6 pF, tau 0.9 to 1.3 us) gave ramp_settle 15.3 us but a ramp peak of
  1.348 V at ff_hot, 1.8 V, 20 uA, 10 us (limit 1.32): the release comes mid-ramp there and the
  output overshoots a fast REFF while VIN climbs. The cap stays at 2.4 pF (40 um square), tau 1.3 us.
- With the start leg (then at the PB leg's 62 nA) the OTA pulls the gate down at twice its rest
  bias at the release, and Cc's current through the output clamp took startup_floor to -9.3 mV at
  ss_cold, 1.5 V, 20 uA (limit -10 mV). The clamp is now 10 um wide: -6.1 mV on the schematic, -4.3 mV on the extraction.
- The ramp peak rose from 1.2417 V (extraction at 24bcfb6) to 1.2903 V (extraction, ss_hot, 1.8 V,
  20 uA, 50 us): after the release VIN still climbs at 36 mV/us and the gate must follow it on the
  pull-up, which the halved bias halves. It stays 30 mV under the 1.32 V row.
- On a VIN ramp at ss_cold the output rises to about 0.2 V (schematic) before the hold releases,
  while the gate lags VIN through Cc at low VIN; the circuit of bdbc2da does the same (0.148 V at
  8 us on the same deck) and no row counts it, since ramp_starts counts rises through 0.6 V.

The detector's capacitor and its mirror ratio, each alone (iq at tt, step at ss_hot, 1.5 V, the
circuit of fdae247):

| capacitor | mirror into NFB | undershoot (mV) | quiescent at tt (uA) |
|---|---|---|---|
| 1 pF | 1:2 | 165.7 | 3.79 |
| 2 pF | 1:2 | 152.0 | 3.79 |
| 3 pF | 1:2 | 150.5 | 3.79 |
| 2 pF | 1:3 | 140.0 | 3.83 |

The curve that the stretch rows ask for, undershoot at ss_hot, 1.5 V against quiescent current at
tt for rest tails of 0.5 to 1.0 uA with and without the detector, is in docs/wake-sweep.md (`make
wake-sweep`, on the netlists of 75d7c98). Without the detector no tail meets both rows (180 mV
needs the 0.875 uA tail, at 4.83 uA); with it only the 0.5 uA tail does (3.83 uA, 151.7 mV); each
0.125 uA of tail buys 5 to 8 mV with the detector and 8 to 14 mV without it, and the detector costs
0.14 to 0.27 uA.

The quiescent current's parts at tt, 1.8 V, 20 uA, each device's drain current at the dc bench's
operating point (schematic, the circuit of this note's commit):

| branch | uA |
|---|---|
| bench bias into the IBIAS diode | 1.000 (1.054 in the diode, with the legs' share) |
| fb_divider | 1.000 |
| hm_ota tail (four units) | 0.504 |
| hm_ota output branch (pull-up = pull-down) | 0.525 |
| hm_ota NUP branch | 0.263 |
| release comparator | 0.069 |
| FB-low comparator | 0.035 |
| power-up replica | 0.065 |
| PB leg | 0.062 |
| hold's reference leg (PREF) | 0.062 |
| hold's reference and the clamp's detector | 0.030 |
| wake detector: bias leg, detector, injection (taken back by the cancel units) | 0.035 + 0.035 + 0.070 |
| sense finger and tracking_rz at 20 uA | 0.024 |
| start leg | 0 (off at rest) |
| sum | 3.78 (the iq bench's transient: 3.83) |

Hazards, each run once:
- The quiescent current over 30 mismatch samples at tt (project row quiescent_mismatch), on the
  extraction in the CI run at 75d7c98, every sample in uA:
  1: 3.801; 2: 3.759; 3: 3.882; 4: 3.762; 5: 3.716; 6: 3.783; 7: 3.888; 8: 3.886; 9: 3.947;
  10: 3.933; 11: 3.830; 12: 3.806; 13: 3.782; 14: 3.887; 15: 3.844; 16: 3.881; 17: 3.954;
  18: 3.805; 19: 3.923; 20: 3.763; 21: 3.852; 22: 3.789; 23: 3.769; 24: 3.973; 25: 3.862;
  26: 3.846; 27: 3.784; 28: 3.831; 29: 3.889; 30: 3.896.
  Mean 3.844 uA, standard deviation 0.066 uA, every sample under 4 uA (3.72 to 3.97 uA on the
  schematic as well).
- The loop. The loop bench opens the loop at FB, but the detector closes a second loop from VOUT to
  the gate that the FB break leaves closed: the FB-break phase margin at 20 uA rose from 52.5 deg to
  87 deg (ff_hot, 1.8 V, schematic), which says more of the detector than of stability. A copy of
  each loop run with the Tian probe moved to the pass device's gate pin (every loop passes it: the
  FB loop, the detector, Cc and the load boost), on the schematic of bdbc2da and of fdae247 (the
  loop bench's run folders at five corners, 1.5 and 1.8 V, 20 uA, 200 uA and 2 mA, with `xpass` fed
  through the probe and FB_DIV joined to FB_AMP), gave the worst phase margin over every unity
  crossing of 50.1 deg before and 54.9 deg after, both at ff_hot, 1.8 V, 20 uA; at 200 uA 58.7 and
  61.5 deg (ff_cold, 1.8 V); at 2 mA 62.6 deg (ff_hot, 1.8 V) and 59.3 deg (ff_cold, 1.8 V). At the
  gate the phase crosses -180 deg below the crossover at 20 uA (the Miller loop) in both circuits,
  so no gain margin is read there. This probe is a one-off on the schematic, not a bench.
- The planted fault of a tenth-length Rz (tests/faults/short_rz.patch) is no longer caught by the
  phase margin row: 78.4 deg at FB on its extraction (37.4 deg before the detector). At the gate
  (the same one-off probe, Rz at 3.8 um in the schematic) the worst margin fell from 54.9 to 47.7 deg
  (ff_hot, 1.8 V, 20 uA), still over 45, and the step settled at every corner; what the short Rz
  does show is the wake edge: 194.1 mV of undershoot at ss_hot, 1.5 V on its extraction. The fault
  is now caught by wake_undershoot.
- The planted fault of a split unit wired as a diode (tests/faults/split_as_diode.patch, schematic
  only) is no longer caught: the model fitted from its blocks parts from the unfaulted extraction
  by 11.5 to 16.1% (ss_hot) against model_undershoot's 20% (28.9% before the detector), since the
  detector now carries most of the edge's pull-down. It stays planted, listed in signoff/pending.
- The NFB pole at the halved tail (gm of the FB-side diode over the cgg of it and the eight
  pull-down units plus 20 fF, from the loop bench's operating point at 20 uA, fdae247): 1.75 MHz
  (ss_hot, 1.5 V) to 2.34 MHz (ff_cold, 1.8 V), 19 to 21 times the FB-break crossover (88 to 113
  kHz) and 5.4 to 5.7 times the gate-break crossover (312 to 413 kHz). The drawn core puts 117 fF
  of wiring on NFB (64 fF before the detector's track).
- A VIN step at 20 uA, 1.8 to 1.5 V in 1 us and back (copies of the wake deck, ss_hot and ff_hot,
  1.8 V, fdae247, with and without the xwake instance): on the fall the output dipped to 1.076 V
  (ss_hot) with the detector and 1.052 V without; on the rise it peaked at 1.415 V with and 1.417 V
  without, then dipped to 1.180 V with and 1.141 V without. The detector couples to no bias node
  (R28): its capacitor sits on a node of its own, and it fires only on a falling output.

The drawn core (layout/kanso_rail_core.py) puts the Cc units, the soft-start capacitor and the
detector's capacitor over devices and wiring that use no Metal5 or TopMetal1 (the kit's DRC has no
rule against a MIM over devices), turns the divider, and lays Rz under the OTA: 42,967 um2 against
81,580 um2. CC_ZERO now carries 461 fF of wiring (227 fF before), the Cc's bottom plates over
other wiring, about 4.5 ns with Rz.

The model (model/kanso_rail.va) follows: the detector's coupled node, its common gate and its
diode sink as EKV branches fitted by sweeping that node, the injection with a lag of its own that
goes as one over its current, the FB-low part of the start leg, and the load boost through two lags.
On the way its decks stopped (they still gave the leaves their old ports; a test now compares each
deck's instances with the leaves' port counts), the split fault was caught only at 13.6 to 19.1%
until the wake current got its own lag, and NFB's extracted wiring dropped out of the OTA decks once
NFB became a port (it is now read as one of hm_ota's own nets). The release dip stays short in the
model (about 0 against 43 to 83 mV on the extraction); no row judges it.

## Retention level

RET (0 or VOUT, from the domain's own logic) selects 0.9 V. The plan gives two ways: divider taps
(24 units, FB at 12 or 16 through a break-before-make pair) or reference scaling (a switched rppd
shunt at REFF). Reference scaling was built; the taps were not built or simulated. The choice:
the level must move on a ramp slower than the light load can follow (design review R23), and with
scaling the ramp comes from the reference's own RC (a capacitor joined to REFF), while a tap moves
FB in one step and would need a timed sequence of switches. Its costs, measured (schematic,
netlists of 48e6553, 2026-12-26): the level follows the reference's source impedance, which the
bench fixes at 50 kOhm: `signoff sim signoff/kanso_rail.toml dc --schematic --at vdd=1.8 --at
iload=20u --at ret=1` with the bench's rref at 1 Ohm, 50 kOhm and 100 kOhm gave 0.9223, 0.9009
and 0.8805 V at tt, 0.9228, 0.8995 and 0.8773 V at ss_hot, 0.9220, 0.9024 and 0.8836 V at
ff_cold (about 2.4% for 50 kOhm, inside the 3% window from 0 to 100 kOhm but little to spare); and
0.28 uA from VREF in retention (none from VIN). The shunt is the soft-start's rppd unit (26 units
and a 0.4 unit against its 8), so the ratio holds over process and temperature; the five corners
gave 0.8990 to 0.9025 V at 1.5 and 1.8 V, 20 uA and 2 mA.

The entry, 1.2 to 0.9 V at 20 uA (`signoff sim ... ret --schematic --at vdd=1.5 --at
iload=20u`, ss_hot, ss_cold and tt, netlists of 48e6553 and copies of them without the ramp
capacitor's switch or with BOOST_OFF on ground):

| variant | lowest output after RET rises (ss_hot / ss_cold / tt) | settled within 2% after |
|---|---|---|
| shunt alone (REFF moves in about 1 us), release boost free | 0.8647 / 0.8579 / 0.8497 V | 6.9 / 8.2 / 7.9 us |
| shunt alone, boost held off | 0.9002 / 0.9025 / 0.9011 V (no dip) | 9.7 / 11.0 / 9.8 us |
| ramp capacitor (4.9 us), boost free | 0.9002 / 0.9026 / 0.9011 V (no dip) | 14.8 / 18.9 / 16.4 us |
| ramp capacitor and boost held off (built) | 0.9002 / 0.9026 / 0.9011 V (no dip) | 14.8 / 18.9 / 16.4 us |

R23's mechanism is there: with REFF moving in about 1 us, FB runs above REF, the release boost
fires and the gate runs up; the dip reaches 0.8497 V at tt, under the 0.85 V row. Either fix
alone takes the dip away. With the boost held off, the OTA's own pull-up (about 1 uA at rest)
into Cc (26 pF) lets the output fall at about 0.04 V/us, under the 0.067 V/us that 20 uA takes
from 300 pF, so the pass device never turns off. Both are built, as the plan asks; the ramp costs
settling time: 18.9 us at ss_cold against the 20 us row (the ramp's time constant, 4.9 us at
typical, grows with rppd and cap_cmim at the wcs corners).

The ramp capacitor must join REFF with no step. The first circuit (48e6553 to c44ab40) made its top
plate follow REFF outside retention through a quarter of the soft-start resistor (Rsoft / 4 with
4 units of its 2.4 pF: the same RC, both fed from the VREF pin, both discharged while off), so it
carried REFF's level whenever RET rose, also while the output was still coming up with RET high.
It failed a row: the CI run at c44ab40 read ramp_settle 20.08 us at ss_cold, 1.5 V, 20 uA on the
10 us ramp (17.74 us before the retention parts). Cause: at each enable the discharged capacitor
took its 5.8 pC from the VREF pin through the reference's 50 kOhm along with the soft-start, so
VREF dipped (by about 0.17 V at first) and REFF's approach slowed. The runs that found it
(schematic, ss_cold, 1.5 V, 20 uA, 10 us ramp, copies of c44ab40): 19.61 us as built, 17.32 us
with no precharge at all, 22.61 us with the precharge through 8 units (it drew for longer), 18.87
us through 1 unit, where the capacitor led REFF and a start with RET high then stepped REFF up and
peaked at 0.989 to 1.002 V (ss_cold and ss_hot) against 0.99.
The fix (b1158cd): the capacitor's bottom plates on GND and its top plate held at the VREF pin's
level outside retention, also while off, so nothing is drawn at an enable; and it joins REFF only
through a second switch, JOIN, which a timer sets once the regulator has run outside retention for
about 12 us (16 nA from IBIAS into 0.3 pF, then a NAND latch that holds through retention and
clears while off). A start with RET high thus takes the shunt alone (REFF moves in about 1 us; the
output rises, where the gate cannot run up) and the capacitor joins from the next entry on. On the
schematic at b1158cd: ramp settle 17.94 us (ss_cold, 1.5 V, 20 uA, 10 us); retention start-up
peak 0.920 V at most, settled in 3.9 to 5.3 us; entry settled in 12.2 to 19.1 us (ss_cold, 1.5 V,
20 uA), no dip.
- ret_func stopped once on the new circuit with "Timestep too small" just after EN's fall at
  200 us (tt, 1.5 V), the regulator in retention; with steps of at most 10 ns in place of 20 ns
  (or 40 ns) it ran through, and all ten points ran at 10 ns and at 15 ns (15 ns kept: the CI run
  at 0c9ab01 took 31.5 min against the 30 min aim, ret_func's runs 87 s each at 10 ns, 63 s at 15 ns).
- The ramp deck's 1 ms runs stopped likewise at 200 ns steps (ss_cold, 2 mA, as the hold released,
  CI at 1faae70); 100, 150 and 400 ns ran through there. A ten-thousandth of every ramp (CI at
  9a9bad4 and 0c9ab01) also halved the 200 us ramp's steps, which had run at 40 ns; the deck now
  takes a five-thousandth, at least 20 ns and at most 100 ns, the steps with which every ramp point
  ran in one of those runs. With that, ret_func's 15 ns and `make typical` as one `signoff sim` of
  all its benches, CI went back under its 30 min aim.

The level shifter: two NMOS (RET on one gate; VOUT on the other, its source on RET) against a
latch of long PMOS (1 um by 8 um); at VOUT = 0.873 V it switched both ways at all five corners
(ret_shift bench), with 0.04 to 0.33 nA from VIN in either state. It is cleared while EN is low,
so each enable starts toward 1.2 V until RET, which rises with VOUT, sets it.

Failures on the way:
- The loop bench in retention at ss_hot, 1.5 V, 20 uA read 0.885 V against 0.899 V on the dc
  bench. Its operating point had fallen back to a transient (dynamic and true gmin stepping and
  source stepping all failed), which stopped before REFF's 5 us ramp had settled. Cause: with the
  shunt's switch at the string's ground end, the string rested at REFF outside retention and at a
  gradient in it, far from the zero first guess; nodesets on its two lowest nodes were enough, but
  the fix is the switch at the string's top, on REFF, so the string rests at GND when off. The
  operating point then converged directly at all 30 loop points.
- The iq and loop benches judged the output against 1.164 to 1.236 V and printed no figure at
  0.9 V; their windows now follow ret (3% about 1.2 or 0.9 V), the loop bench printing its mode.
- Nodesets on the select's latch (v(xdut.xcore.xret.b) and its neighbours) held the operating
  points in retention on the schematic, but on the extraction the latch's nets are flat
  (xret_b) and ngspice stopped on a ".nodeset syntax error" in every dc run. Without them the dc
  bench at ss_hot, 1.5 V, 20 uA fell back to a transient again (0.889 V). A nodeset on RET_H, a
  net of the core, mended the dc bench but not the loop bench (ss_hot, 1.5 V, 20 uA and 200 uA);
  one on RET_HB, the buffer between the latch and RET_H, mended both, so RET_HB became a port of
  ret_level and a net of the core, named alike on the schematic and the extraction.
- With the precharge switch widened to 4 um (the model bench's fit read the 1 um switch as 0.31
  of Rsoft at ss_cold and ss_hot against 0.25), the loop bench's operating point in retention at
  ss_hot, 1.5 V, 200 uA fell back to a transient once more, whose default 10 us left REFF short of
  its level (0.8979 V against 0.9000 V). No nodeset tried (the latch, XT, the shunt's nodes, PB)
  mended it; the decks with an operating point (dc, loop, psrr, psrr_sweep) now give that
  transient 100 us (`optran 1 1 1 100n 100u 0`), twenty of REFF's time constants, and it reads
  0.89998 V.
- The drawn core (layout/kanso_rail_core.py): placed right of Rz, ret_level was pushed 7 um into
  enable_ss by the pass device's VIN columns; it now stands right of tracking_rz with Rz after it.
  The taller channel lifted the GATE track above the Cc units' top plates, and LVS found the top
  plates on a net of their own while DRC was clean; the TopMetal1 of GATE's climb now runs down
  onto them. The shunt and precharge strings would have added about 58 um of height beside the
  soft-start's; the three now share one rppd array of 2 columns by 20 rows at 1.6 um pitch under
  the channel, the soft-start's units in the middle four rows and the shunt's on both sides, with
  grounded dummies at the ends. The core was then 271.7 by 179.2 um, 48,692 um2 (42,967 before),
  191 devices.
- Redrawn for the join timer (b1158cd's netlist): the first DRC run failed V3.a and V3.b on the
  GND track, where a GND column of ret_level and one of fb_divider overlapped slightly out of line
  and their Via3 arrays overlapped (LVS was clean). The script now treats two columns of one net
  that overlap without lining up as a clash, which moved fb_divider, wake_detector and bias_mirror
  1.4 um right. ret_level is one NMOS and one PMOS row under hm_ota and enable_ss, the timer's
  capacitor over its NMOS row, Rz right of tracking_rz again; the XB track is gone, the ramp
  capacitor's bottom plates on the GND track.

The planted fault tests/faults/ret_clear_on_vin.patch (the clear device gated from VIN) is caught by
ret_shift_static_high: 11.8 uA at tt and 21.5 uA at ff_hot against 1 nA (ret_shift bench,
48e6553); at ss_cold, where VIN - VOUT is 0.63 V, it drew 0.28 nA, and at ss_hot 17.5 nA.

## A 20 us VIN ramp rode over 1.32 V

With EN tied to VIN, a 20 us VIN ramp took the output to 1.3597 V at ff_hot, 1.8 V, 20 uA on the
extracted core (`signoff sim signoff/kanso_rail.toml ramp --corner ff_hot --at vdd=1.8 --at
iload=20u --at tramp=20u --samples 0`, circuit of 20004ec, 2026-12-26), over the 1.32 V that the
start-up row holds. The ramp rows sampled 10 us, 50 us, 200 us and 1 ms only, and passed; ramp_peak,
ramp_settle and ramp_starts now run 20 us and 35 us ramps as well (120 points).

On a copy of that run with the core's nets saved: the hold released at 14.1 us (VIN 1.09 V), REFF
dipped to 0.24 V and was back at 0.5 V 1.5 us later (the soft-start capacitor is barely discharged
on a VIN ramp, since the discharge switch's gate is only at VIN), and the output reached 1.2 V at
18.5 us with VIN at 1.49 V and still rising at 90 mV/us. From there the gate rose with VIN, its VSG
held at 0.36 V: the OTA's pull-up, the PMOS mirror's 1 uA at the 0.5 uA rest tail, is less than
the 2.3 uA that Cc (26 pF) takes to follow VIN, and the release comparator's node fell only at
21.5 us, with FB 66 mV above REF and the output at 1.35 V. The peak came at the ramp's end and the
output was back 3 us later. At 10 us VIN is at its level before the hold lets go, and at 50 us the
slope is within the pull-up's reach, which is why those rows held.

Sweep of ramp times at tt and ff_hot, 1.8 V, 20 uA, before and after the fix, each `signoff sim
signoff/kanso_rail.toml ramp --corner tt,ff_hot --at vdd=1.8 --at iload=20u --at
tramp=10u,12u,15u,17u,20u,25u,30u,35u,40u,50u,70u,100u,200u,500u,1m --samples 0 -j 8` on the
extraction, 2026-12-26 (before: 20004ec; after: the feed-forward, 2793fff). Highest output:

| ramp | ff_hot before | ff_hot after | tt before | tt after |
|---|---|---|---|---|
| 10 us | 1.2525 V | 1.1996 V | 1.2008 V | 1.1996 V |
| 12 us | 1.3032 V | 1.1996 V | 1.2008 V | 1.1996 V |
| 15 us | 1.3478 V | 1.1996 V | 1.2008 V | 1.1996 V |
| 17 us | 1.3604 V | 1.1996 V | 1.2338 V | 1.1996 V |
| 20 us | 1.3597 V | 1.1996 V | 1.2693 V | 1.1996 V |
| 25 us | 1.3467 V | 1.1996 V | 1.3021 V | 1.1996 V |
| 30 us | 1.3353 V | 1.1996 V | 1.3147 V | 1.1997 V |
| 35 us | 1.3249 V | 1.1996 V | 1.3151 V | 1.1997 V |
| 40 us | 1.3148 V | 1.1996 V | 1.3091 V | 1.1997 V |
| 50 us | 1.2870 V | 1.1996 V | 1.2886 V | 1.1997 V |
| 70 us | 1.2385 V | 1.1996 V | 1.2412 V | 1.1997 V |
| 100 us | 1.2830 V | 1.2156 V | 1.2202 V | 1.1997 V |
| 200 us | 1.2799 V | 1.2675 V | 1.2106 V | 1.1997 V |
| 500 us | 1.2376 V | 1.2350 V | 1.2052 V | 1.2000 V |
| 1 ms | 1.2234 V | 1.2226 V | 1.2043 V | 1.2012 V |

Before, the peak was highest at 17 to 20 us at ff_hot (1.360 V) and at 30 to 35 us at tt (1.315 V).
After, up to 70 us the highest output is the settled level itself; the highest is now 1.2675 V on
the 200 us ramp at ff_hot, where the feed-forward carries little (9 mV/us) and the output rises in
dropout as the hold lets go near the OTA's headroom, as before the fix.

The fix is the feed-forward that R16 once had, taken out with the power-up hold: a 1.36 pF cap_cmim
(30 um square) from VIN into a 1 um square NMOS diode, whose 12 copies sink its current from NUP, so
the PMOS mirror's 1:2 pulls the gate up by 33 pF worth of dVIN/dt, a little over Cc, while VIN rises,
and nothing at rest or while VIN falls. Its diode conducts only once the capacitor has lifted FFN to
a threshold, 0.6 to 0.9 V of VIN into a ramp, where the regulator is still held off; after a ramp
FFN discharges through the diode slowly, so 48 us after the ramp's end the output still sits 1.5 mV
under its DC level (1.1996 V on the ramp bench against 1.2011 V on the dc bench, ff_hot, 1.8 V,
20 uA). The capacitor is drawn over the pass device, where nothing else uses Metal5, its Metal5
plate on VIN over the device's first VIN column, its FFN plate dropping on Metal4 to a track of
its own beside VIN; the diode and copies end hm_ota's sense row. The core grew to 273.1 by 179.8 um
(49,121 um2, 208 devices). With it (`signoff sim signoff/kanso_rail.toml ramp --corner
tt,ss_cold,ff_hot,ss_hot,ff_cold --samples 0 -j 8`, extraction, 2793fff): ramp_peak 1.2675 V,
ramp_settle 18.79 us (ss_cold, 1.5 V, 20 uA, 10 us; 18.31 us in the CI run at 2826f07, without
the feed-forward; which part of the 0.48 us is the feed-forward's and which the redrawn core's was
not run apart), ramp_starts 1 at all 120 points. Faster ramps than the
rows run, 1, 3 and 5 us at tt, ss_cold and ff_hot, 1.8 V, 20 uA and 2 mA (same command with
`--at tramp=1u,3u,5u`), each peaked at its settled level (1.2003 V at most). ota_gain is unchanged
(46.38 dB at ss_hot, ota bench), since the copies sit on NUP, not on OUT.

The model gained the term, Cff dVIN/dt into the OTA's current while VIN rises, fitted from hm_ota
with OUT held under VIN and FB at REF. The fit's first deck ramped VIN by 0.3 V under the supply and
read -0.29 pF at tt: over so short a ramp FFN never reached the diode's threshold. Ramped from 0.5 V
to the corner's supply, it read 12 pF at ss_cold, 1.5 V against 34 pF at tt: there the OTA was still
gaining headroom over the ramp's last 0.15 V. The deck now ramps VIN from GND to 1.8 V at every
corner and reads the last 0.15 V: 30.2 (ss_hot) to 37.2 pF (ff_cold), 33.4 pF at tt
(`signoff sim signoff/kanso_rail.toml model --corner tt,ss_cold,ff_hot,ss_hot,ff_cold -j 5`,
extraction, 2026-12-26).

## Soft-start from the EN edge, and supply rejection over mismatch

The row softstart_tau is enable_ss's block bench (benches/softstart.sp), where PB feeds only the
replica and the hold lets go almost at once. In the regulator the hold first waits for PB to
settle. A one-off copy of the startup deck (build/oneoff/softstart_en.sp, not kept) printed the
hold's release (EN_I through half of VIN) and REFF's crossing of 63% of its settled level, both
from the EN edge (EN through the benches' 1 kOhm, 20 ns edge, 20 uA), on the extraction at
2793fff, 2026-12-26:

| corner | release, 1.5 V / 1.8 V | REFF at 63%, 1.5 V / 1.8 V |
|---|---|---|
| tt | 2.12 / 2.13 us | 3.39 / 3.40 us |
| ss_cold | 2.41 / 2.39 us | 3.92 / 3.92 us |
| ff_hot | 1.71 / 1.72 us | 2.77 / 2.78 us |
| ss_hot | 2.00 / 2.00 us | 3.06 / 3.06 us |
| ff_cold | 2.11 / 2.12 us | 3.63 / 3.64 us |

From the EN edge REFF is past the row's 3.5 us at ss_cold and ff_cold; the RC alone, after the
release, takes 1.06 to 1.52 us. No row needs the EN-edge figure: start-up settling, which
includes the wait, is startup_settle.

The supply rejection row has no mismatch run. `signoff sim signoff/kanso_rail.toml psrr --corner
ss_cold,tt --at vdd=1.5 --at iload=1m --at ret=0 --samples 20 -j 5` (extraction, 2793fff): at
ss_cold 4 of the 20 samples read under 40 dB (35.7, 36.2, 37.1 and 39.7 dB; 57.2 dB without
mismatch), at tt the lowest read 53.8 dB. The specification sets the row at the worst corner and
names no mismatch, so no row is missed; the datasheet says it.
