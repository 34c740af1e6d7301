* hm_ota: hybrid-mode error amplifier, split a = 0.75
.subckt hm_ota VIN GND REF FB OUT PB SENSE

* tail, 1 uA at rest
* four units of W = 4 um L = 4 um, each twice the bias mirror's PMOS diode (0.25 uA each at rest).
* A 0.5 uA rest tail took the wake undershoot to 206 mV (docs/design-notes.md)
xmp_tail1 TAIL PB VIN VIN sg13_hv_pmos w=4u l=4u ng=1
xmp_tail2 TAIL PB VIN VIN sg13_hv_pmos w=4u l=4u ng=1
xmp_tail3 TAIL PB VIN VIN sg13_hv_pmos w=4u l=4u ng=1
xmp_tail4 TAIL PB VIN VIN sg13_hv_pmos w=4u l=4u ng=1

* load boost
* SENSE carries the pass device's sense finger, 1/2000 of its width (1.2 to 1.5 uA at 2 mA, nA at
* 20 uA). Eight diode units take it; each copy unit, half a diode unit, sinks a sixteenth of it from
* PB beside the bias leg, so the tail (eight times PB), both output branches and the release boost
* all grow with the load: two copies take the tail from 1 uA at rest to about 2 uA at 2 mA.
* W = 2 um L = 4 um, the bias mirror's NMOS unit: weak inversion at the 0.2 uA a unit carries at
* 2 mA, long so that the copies match it
xmn_sdiode1 SENSE SENSE GND GND sg13_hv_nmos w=2u l=4u ng=1
xmn_sdiode2 SENSE SENSE GND GND sg13_hv_nmos w=2u l=4u ng=1
xmn_sdiode3 SENSE SENSE GND GND sg13_hv_nmos w=2u l=4u ng=1
xmn_sdiode4 SENSE SENSE GND GND sg13_hv_nmos w=2u l=4u ng=1
xmn_sdiode5 SENSE SENSE GND GND sg13_hv_nmos w=2u l=4u ng=1
xmn_sdiode6 SENSE SENSE GND GND sg13_hv_nmos w=2u l=4u ng=1
xmn_sdiode7 SENSE SENSE GND GND sg13_hv_nmos w=2u l=4u ng=1
xmn_sdiode8 SENSE SENSE GND GND sg13_hv_nmos w=2u l=4u ng=1
* copy units onto PB, the boost ratio (scripts/boost_sweep.py): W = 1 um L = 4 um, half a diode
* unit; the triode Rz in kanso_rail_core holds the 2 mA gain margin with two
xmn_boost1 PB SENSE GND GND sg13_hv_nmos w=1u l=4u ng=1
xmn_boost2 PB SENSE GND GND sg13_hv_nmos w=1u l=4u ng=1

* input pair, bulk on the common source
* W/L = 40 keeps 0.5 uA at rest (1.2 uA at 2 mA) in weak inversion (small Vsg, tail headroom);
* 40 um2 for matching
xmp_ref NREF REF TAIL TAIL sg13_hv_pmos w=40u l=1u ng=4
xmp_fb NFB FB TAIL TAIL sg13_hv_pmos w=40u l=1u ng=4

* REF-side load, plain diode
* four units, 0.125 uA each at rest; W/L = 2 keeps them weak, so the mirrors they feed stay
* saturated down to OUT = 0.2 V; 8 um2 a unit (32 um2 a side) for matching. Larger units put the
* NFB pole, a quarter of the load's gm over nine gates, near the loop's crossover at 20 uA
xmn_ref1 NREF NREF GND GND sg13_hv_nmos w=4u l=2u ng=1
xmn_ref2 NREF NREF GND GND sg13_hv_nmos w=4u l=2u ng=1
xmn_ref3 NREF NREF GND GND sg13_hv_nmos w=4u l=2u ng=1
xmn_ref4 NREF NREF GND GND sg13_hv_nmos w=4u l=2u ng=1

* FB-side load, split
* the same four units: one diode sets NFB, three (a = 0.75) are gated from NREF
xmn_diode1 NFB NFB GND GND sg13_hv_nmos w=4u l=2u ng=1
xmn_split1 NFB NREF GND GND sg13_hv_nmos w=4u l=2u ng=1
xmn_split2 NFB NREF GND GND sg13_hv_nmos w=4u l=2u ng=1
xmn_split3 NFB NREF GND GND sg13_hv_nmos w=4u l=2u ng=1

* pull-down at OUT from NFB
* eight units: 1 uA at rest, 2/(1 - a) uA when FB is low; L = 2 um for output resistance
xmn_down1 OUT NFB GND GND sg13_hv_nmos w=4u l=2u ng=1
xmn_down2 OUT NFB GND GND sg13_hv_nmos w=4u l=2u ng=1
xmn_down3 OUT NFB GND GND sg13_hv_nmos w=4u l=2u ng=1
xmn_down4 OUT NFB GND GND sg13_hv_nmos w=4u l=2u ng=1
xmn_down5 OUT NFB GND GND sg13_hv_nmos w=4u l=2u ng=1
xmn_down6 OUT NFB GND GND sg13_hv_nmos w=4u l=2u ng=1
xmn_down7 OUT NFB GND GND sg13_hv_nmos w=4u l=2u ng=1
xmn_down8 OUT NFB GND GND sg13_hv_nmos w=4u l=2u ng=1

* REF-side sink into the PMOS diode
* four units, half the pull-down's current: the PMOS mirror doubles it, so the two output currents
* match at rest. The pull-up path carries an eighth of the OTA's Gm, so the lower NUP pole costs
* nothing in the loop, and the branch draws 0.5 uA less
xmn_up1 NUP NREF GND GND sg13_hv_nmos w=4u l=2u ng=1
xmn_up2 NUP NREF GND GND sg13_hv_nmos w=4u l=2u ng=1
xmn_up3 NUP NREF GND GND sg13_hv_nmos w=4u l=2u ng=1
xmn_up4 NUP NREF GND GND sg13_hv_nmos w=4u l=2u ng=1

* PMOS mirror, pull-up at OUT
* 1:2, units of W = 4 um L = 4 um; long for output resistance
xmp_updiode1 NUP NUP VIN VIN sg13_hv_pmos w=4u l=4u ng=1
xmp_up1 OUT NUP VIN VIN sg13_hv_pmos w=4u l=4u ng=1
xmp_up2 OUT NUP VIN VIN sg13_hv_pmos w=4u l=4u ng=1

* release boost
* X stays at VIN until the REF side carries 1.5 times its resting current (FB about 40 mV above
* REF), then falls and switches a PB copy onto OUT, which cuts the overshoot on release
* 1.5 times the PB diode's width, 0.19 uA at rest, against one REF load unit, 0.125 uA at rest;
* both grow with the load boost, so the threshold stays at 1.5 times
xmp_cmp X PB VIN VIN sg13_hv_pmos w=3u l=4u ng=1
* one load unit on NREF, so the NREF pole barely moves
xmn_cmp X NREF GND GND sg13_hv_nmos w=4u l=2u ng=1
* 24 PB diodes' width, 3 uA at rest and more with the load boost; it carries nothing while the
* switch is open
xmp_bsrc BSRC PB VIN VIN sg13_hv_pmos w=48u l=4u ng=4
* minimum switch, its gate swings rail to rail
xmp_bsw OUT X BSRC VIN sg13_hv_pmos w=4u l=0.4u ng=1

* supply-ramp feed-forward into the PMOS mirror
* while VIN rises the gate must follow it, and Cc then takes Cc dVIN/dt (4.7 uA at 26 pF and
* 0.18 V/us), more than the mirror's 2 uA. C_ff passes C_ff dVIN/dt into the FFN diode, and 24
* copies sink it from NUP, so the mirror (1:2) pulls OUT up by 66 pF worth of dVIN/dt. With VIN steady
* FFN sits at 0 V and nothing flows
* 30 um square, 1.36 pF; top plate on VIN keeps its series resistor off the high-impedance node
xc_ff VIN FFN cap_cmim w=30u l=30u
* 1 um square diode, the unit of the 1:24 copy
xmn_ffdiode FFN FFN GND GND sg13_hv_nmos w=1u l=1u ng=1
* keeper: holds FFN at 0 V at rest, so the operating point is well defined; a sixteenth of a
* load unit (8 to 16 nA), a few percent of the diode current in a ramp
xmn_ffkeep FFN NREF GND GND sg13_hv_nmos w=0.5u l=4u ng=1
* 1:24 in four devices of six 1 um fingers
xmn_ff1 NUP FFN GND GND sg13_hv_nmos w=6u l=1u ng=6
xmn_ff2 NUP FFN GND GND sg13_hv_nmos w=6u l=1u ng=6
xmn_ff3 NUP FFN GND GND sg13_hv_nmos w=6u l=1u ng=6
xmn_ff4 NUP FFN GND GND sg13_hv_nmos w=6u l=1u ng=6

.ends hm_ota
