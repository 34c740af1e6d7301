* bias_mirror: takes the bench's 1 uA, gives PB
.subckt bias_mirror VIN GND IBIAS EN_I PB

* NMOS diode on the pin, two units
* it takes the bench current in power-down too, which keeps the pin inside the rails
* L = 4 um for matching and output resistance; W = 2 um keeps it in weak to moderate inversion at 1 uA
xmn_diode1 IBIAS IBIAS GND GND sg13_hv_nmos w=2u l=4u ng=1
xmn_diode2 IBIAS IBIAS GND GND sg13_hv_nmos w=2u l=4u ng=1

* PB leg: 0.125 uA at rest, through the enable switch
* the same 2 um width as a diode unit, 4.5 times the length: an eighth of the bench current (a
* quarter of a unit's), which the tail multiplies by eight
xmn_leg LEG IBIAS GND GND sg13_hv_nmos w=2u l=18u ng=1
* off when EN_I is low, so the leg draws nothing in power-down; minimum size, since with full VIN
* of drive its drop at 0.125 uA is a few mV
xmn_leg_switch PB EN_I LEG GND sg13_hv_nmos w=1u l=0.45u ng=1

* PMOS diode for PB: the OTA tail copies it 1:8 (four units of twice its width give 1 uA at rest);
* hm_ota's load boost adds a copy of the pass current to this diode's current
* W = 2 um L = 4 um, half the tail's unit: at 0.125 uA it stays in weak inversion like the tail
xmp_diode PB PB VIN VIN sg13_hv_pmos w=2u l=4u ng=1

* pull PB to VIN when off, so the OTA tail is cut; minimum size, it only holds a gate node
xmp_off PB EN_I VIN VIN sg13_hv_pmos w=1u l=0.4u ng=1
.ends bias_mirror
