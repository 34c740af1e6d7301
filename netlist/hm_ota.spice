* hm_ota: hybrid-mode error amplifier, split a = 0.75
.subckt hm_ota VIN GND REF FB OUT PB VREF READY_I

* tail, 1 uA
* two units of the bias mirror's PMOS diode (W = 4 um L = 4 um, 0.5 uA each)
xmp_tail1 TAIL PB VIN VIN sg13_hv_pmos w=4u l=4u ng=1
xmp_tail2 TAIL PB VIN VIN sg13_hv_pmos w=4u l=4u ng=1

* input pair, bulk on the common source
* W/L = 40 keeps 0.5 uA in weak inversion (small Vsg, tail headroom); 40 um2 for matching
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
* eight units, as the pull-down, so the two output currents match at rest
xmn_up1 NUP NREF GND GND sg13_hv_nmos w=4u l=2u ng=1
xmn_up2 NUP NREF GND GND sg13_hv_nmos w=4u l=2u ng=1
xmn_up3 NUP NREF GND GND sg13_hv_nmos w=4u l=2u ng=1
xmn_up4 NUP NREF GND GND sg13_hv_nmos w=4u l=2u ng=1
xmn_up5 NUP NREF GND GND sg13_hv_nmos w=4u l=2u ng=1
xmn_up6 NUP NREF GND GND sg13_hv_nmos w=4u l=2u ng=1
xmn_up7 NUP NREF GND GND sg13_hv_nmos w=4u l=2u ng=1
xmn_up8 NUP NREF GND GND sg13_hv_nmos w=4u l=2u ng=1

* PMOS mirror, pull-up at OUT
* 1:1, two units each of W = 4 um L = 4 um; long for output resistance
xmp_updiode1 NUP NUP VIN VIN sg13_hv_pmos w=4u l=4u ng=1
xmp_updiode2 NUP NUP VIN VIN sg13_hv_pmos w=4u l=4u ng=1
xmp_up1 OUT NUP VIN VIN sg13_hv_pmos w=4u l=4u ng=1
xmp_up2 OUT NUP VIN VIN sg13_hv_pmos w=4u l=4u ng=1

* release boost
* X stays at VIN until the REF side carries 1.5 times its resting current (FB about 40 mV above
* REF), then falls and switches 6 uA from PB onto OUT, which cuts the overshoot on release
* a third of a PB unit, 0.19 uA, against one REF load unit, 0.125 uA at rest
xmp_cmp X PB VIN VIN sg13_hv_pmos w=1.5u l=4u ng=1
* one load unit on NREF, so the NREF pole barely moves
xmn_cmp X NREF GND GND sg13_hv_nmos w=4u l=2u ng=1
* twelve PB units, 6 uA; it carries nothing while the switch is open
xmp_bsrc BSRC PB VIN VIN sg13_hv_pmos w=48u l=4u ng=4
* minimum switch, its gate swings rail to rail
xmp_bsw OUT X BSRC VIN sg13_hv_pmos w=4u l=0.4u ng=1

* power-up replica of the REF side
* an eighth of a tail unit over an eighth of one pair finger at half the finger's current, so its
* pair device runs at four times the pair's current density and needs n U_T ln 4 more headroom
* than the OTA (64 mV at ss_cold, 81 mV at ff_hot, at rest). It sees the VREF pin, the level that
* REFF ends at, not REFF, which starts from 0 V at the release. Its drain current leaves on READY_I
* for the release comparator in enable_ss
* 62 nA when saturated: W = 0.5 um of the tail's 4 um unit, same L
xmp_readytail READYTAIL PB VIN VIN sg13_hv_pmos w=0.5u l=4u ng=1
* 1.25 um of a 10 um pair finger, same L; bulk on its source as in the pair
xmp_readyref READY_I VREF READYTAIL READYTAIL sg13_hv_pmos w=1.25u l=1u ng=1

.ends hm_ota
