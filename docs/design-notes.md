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
