* bias_mirror: takes the bench's 1 uA, gives PB
.subckt bias_mirror VIN GND IBIAS EN_I START FB_LOW PB

* NMOS diode on the pin, two units
* it takes the bench current in power-down too, which keeps the pin inside the rails
* L = 4 um for matching and output resistance; W = 2 um keeps it in weak to moderate inversion at 1 uA
xmn_diode1 IBIAS IBIAS GND GND sg13_hv_nmos w=2u l=4u ng=1
xmn_diode2 IBIAS IBIAS GND GND sg13_hv_nmos w=2u l=4u ng=1

* PB leg: 62 nA at rest, through the enable switch
* the same 2 um width as a diode unit, 9 times the length: a sixteenth of the bench current (an
* quarter of a unit's), which the tail multiplies by eight
xmn_leg LEG IBIAS GND GND sg13_hv_nmos w=2u l=36u ng=1
* off when EN_I is low, so the leg draws nothing in power-down; minimum size, since with full VIN
* of drive its drop at 62 nA is a few mV
xmn_leg_switch PB EN_I LEG GND sg13_hv_nmos w=1u l=0.45u ng=1

* start leg: 125 nA more onto PB while the regulator starts or slews
* It triples the tail, the pull-down and the release boost from the enable (and each hold release)
* until the pass device conducts (START, enable_ss's DONE_N, high), and again whenever FB_LOW says that
* FB is far below REF: while the output rises at start-up, and in a deep sag. At the operating point
* both are low and the leg is off. Halving the rest bias stretched start-up to 22.8 us without it
* (ss_cold, 1.5 V, 20 uA, schematic); at the PB leg's size (62 nA) it gave 12.3 us, at twice that
* 9.7 us (ss_cold, 1.8 V, 20 uA, schematic): 2 um by 18 um
xmn_start_leg START_LEG IBIAS GND GND sg13_hv_nmos w=2u l=18u ng=1
* minimum switches, in parallel: START or FB_LOW; then BIAS_EN in series, so the leg draws nothing
* in power-down
xmn_start_switch START_MID START START_LEG GND sg13_hv_nmos w=1u l=0.45u ng=1
xmn_low_switch START_MID FB_LOW START_LEG GND sg13_hv_nmos w=1u l=0.45u ng=1
xmn_start_enable PB EN_I START_MID GND sg13_hv_nmos w=1u l=0.45u ng=1

* PMOS diode for PB: the OTA tail copies it 1:8 (four units of twice its width give 0.5 uA at rest);
* hm_ota's load boost adds a copy of the pass current to this diode's current
* W = 2 um L = 4 um, half the tail's unit: at 62 nA it stays in weak inversion like the tail
xmp_diode PB PB VIN VIN sg13_hv_pmos w=2u l=4u ng=1

* pull PB to VIN when off, so the OTA tail is cut; minimum size, it only holds a gate node
xmp_off PB EN_I VIN VIN sg13_hv_pmos w=1u l=0.4u ng=1
.ends bias_mirror
