* hm_ota: hybrid-mode error amplifier, split a = 0.75
.subckt hm_ota VIN GND REF FB OUT PB SENSE VREF READY_I NFB FB_LOW BOOST_OFF

* tail, 0.5 uA at rest
* four units of W = 4 um L = 4 um, each twice the bias mirror's PMOS diode (0.125 uA each at rest).
* Without the wake detector a 0.5 uA rest tail took the wake undershoot to 225 mV (ss_hot, 1.5 V);
* with it, 152 mV (docs/design-notes.md)
xmp_tail1 TAIL PB VIN VIN sg13_hv_pmos w=4u l=4u ng=1
xmp_tail2 TAIL PB VIN VIN sg13_hv_pmos w=4u l=4u ng=1
xmp_tail3 TAIL PB VIN VIN sg13_hv_pmos w=4u l=4u ng=1
xmp_tail4 TAIL PB VIN VIN sg13_hv_pmos w=4u l=4u ng=1

* load boost
* SENSE carries the pass device's sense finger, 1/2000 of its width (1.2 to 1.5 uA at 2 mA, nA at
* 20 uA). Eight diode units take it; each copy unit, half a diode unit, sinks a sixteenth of it from
* PB beside the bias leg, so the tail (eight times PB), both output branches and the release boost
* all grow with the load: two copies take the tail from 0.5 uA at rest to 1.75 uA at 2 mA (tt, 1.8 V).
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
* W/L = 40 keeps 0.25 uA at rest (0.9 uA at 2 mA) in weak inversion (small Vsg, tail headroom);
* 40 um2 for matching
xmp_ref NREF REF TAIL TAIL sg13_hv_pmos w=40u l=1u ng=4
xmp_fb NFB FB TAIL TAIL sg13_hv_pmos w=40u l=1u ng=4

* REF-side load, plain diode
* four units, 63 nA each at rest; W/L = 2 keeps them weak, so the mirrors they feed stay
* saturated down to OUT = 0.2 V; 8 um2 a unit (32 um2 a side) for matching. Larger units put the
* NFB pole, a quarter of the load's gm over nine gates, near the loop's crossover at 20 uA
xmn_ref1 NREF NREF GND GND sg13_hv_nmos w=4u l=2u ng=1
xmn_ref2 NREF NREF GND GND sg13_hv_nmos w=4u l=2u ng=1
xmn_ref3 NREF NREF GND GND sg13_hv_nmos w=4u l=2u ng=1
xmn_ref4 NREF NREF GND GND sg13_hv_nmos w=4u l=2u ng=1

* FB-side load, split
* the same four units: one diode sets NFB, three (a = 0.75) are gated from NREF. NFB is a port: the
* wake detector pulls it up while the output falls fast
xmn_diode1 NFB NFB GND GND sg13_hv_nmos w=4u l=2u ng=1
xmn_split1 NFB NREF GND GND sg13_hv_nmos w=4u l=2u ng=1
xmn_split2 NFB NREF GND GND sg13_hv_nmos w=4u l=2u ng=1
xmn_split3 NFB NREF GND GND sg13_hv_nmos w=4u l=2u ng=1

* pull-down at OUT from NFB
* eight units: 0.5 uA at rest, 2/(1 - a) x 0.5 = 4 uA when FB is low, and eight times what the
* wake detector adds to NFB; L = 2 um for output resistance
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
* nothing in the loop, and the branch draws 0.25 uA less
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
* 1.5 times the PB diode's width, 94 nA at rest, against one REF load unit, 63 nA at rest;
* both grow with the load boost, so the threshold stays at 1.5 times
xmp_cmp X PB VIN VIN sg13_hv_pmos w=3u l=4u ng=1
* one load unit on NREF, so the NREF pole barely moves
xmn_cmp X NREF GND GND sg13_hv_nmos w=4u l=2u ng=1
* 24 PB diodes' W/L, 1.5 uA at rest and more with the load boost; it carries nothing while the
* switch is open. L = 1 um: at 48 um by 4 um its gate was most of PB's capacitance, which the PB leg
* must discharge at each enable; at 12 um by 1 um start-up took 10.3 us in place of 12.3 us (ss_cold,
* 1.8 V, 20 uA) and the overshoot read 223.2 mV in place of 211.7 mV (ss_hot, 1.5 V; schematic)
xmp_bsrc BSRC PB VIN VIN sg13_hv_pmos w=12u l=1u ng=1
* minimum switch, its gate swings rail to rail
xmp_bsw OUT X BOFF VIN sg13_hv_pmos w=4u l=0.4u ng=1
* held off while BOOST_OFF is high (in retention, from ret_level): as the reference falls to the
* retention level FB runs above REF, and the boost would take the gate to VIN faster than the light
* load can bring the output down (design review R23); the switch's size, in series
xmp_boff BOFF BOOST_OFF BSRC VIN sg13_hv_pmos w=4u l=0.4u ng=1

* FB-low comparator
* FB_LOW rises once the REF side carries less than half its resting current (FB about 35 mV below
* REF: while the output slews up at start-up or recovers from a deep sag) and switches the start
* leg in bias_mirror onto PB. Half the PB diode's width, 31 nA, against one REF load unit, 63 nA at
* rest, so FB_LOW sits low at the operating point; both grow with the load boost
xmp_low FB_LOW PB VIN VIN sg13_hv_pmos w=1u l=4u ng=1
* one load unit on NREF, as the release comparator's
xmn_low FB_LOW NREF GND GND sg13_hv_nmos w=4u l=2u ng=1

* supply-ramp feed-forward into the PMOS mirror
* While VIN rises with the output in regulation, the gate must rise with it, and Cc then takes
* Cc dVIN/dt: 2.3 uA at 26 pF on a 20 us ramp to 1.8 V, over the 1 uA that the mirror gives at the
* 0.5 uA rest tail, so the output rode up with VIN to 1.36 V (ff_hot). xc_ff passes
* C_ff dVIN/dt into the FFN diode, and 12 copies sink it from NUP, so the mirror's 1:2 pulls OUT up
* by 33 pF worth of dVIN/dt, a little over Cc. With VIN steady FFN sits at 0 V and nothing flows
* 30 um square, 1.36 pF; drawn over the pass device, its Metal5 plate on VIN under the FFN plate
xc_ff FFN VIN cap_cmim w=30u l=30u
* 1 um square diode, the unit of the 1:12 copy
xmn_ffdiode FFN FFN GND GND sg13_hv_nmos w=1u l=1u ng=1
* 1:12 in two devices of six 1 um fingers
xmn_ff1 NUP FFN GND GND sg13_hv_nmos w=6u l=1u ng=6
xmn_ff2 NUP FFN GND GND sg13_hv_nmos w=6u l=1u ng=6

* power-up replica of the REF side
* half a tail unit over a quarter of one pair finger at the finger's current, so its
* pair device runs at four times the pair's current density and needs n U_T ln 4 more headroom
* than the OTA (64 mV at ss_cold, 81 mV at ff_hot, at rest). It sees the VREF pin, the level that
* REFF ends at, not REFF, which starts from 0 V at the release. Its drain current leaves on READY_I
* for the release comparator in enable_ss
* 62 nA when saturated at rest: W = 2 um of the tail's 4 um unit, same L; at 31 nA the release
* decision was slow on NREADY's extracted wiring (enable_ss)
xmp_readytail READYTAIL PB VIN VIN sg13_hv_pmos w=2u l=4u ng=1
* 2.5 um of a 10 um pair finger, same L; bulk on its source as in the pair
xmp_readyref READY_I VREF READYTAIL READYTAIL sg13_hv_pmos w=2.5u l=1u ng=1

.ends hm_ota
