* bias_mirror: takes the bench's 1 uA, gives PB
.subckt bias_mirror VIN GND IBIAS EN_I PB

* NMOS diode on the pin, two units
* it takes the bench current in power-down too, which keeps the pin inside the rails
* L = 4 um for matching and output resistance; W = 2 um keeps it in weak to moderate inversion at 1 uA
xmn_diode1 IBIAS IBIAS GND GND sg13_hv_nmos w=2u l=4u ng=1
xmn_diode2 IBIAS IBIAS GND GND sg13_hv_nmos w=2u l=4u ng=1

* PB leg: one unit, 0.5 uA, through the enable switch
xmn_leg LEG IBIAS GND GND sg13_hv_nmos w=2u l=4u ng=1
* off when EN_I is low, so the leg draws nothing in power-down; minimum size, since with full VIN
* of drive its drop at 0.5 uA is a few mV
xmn_leg_switch PB EN_I LEG GND sg13_hv_nmos w=1u l=0.45u ng=1

* PMOS diode for PB: the OTA tail copies it (two units there give 1 uA)
* W = 4 um L = 4 um, the same unit the tail uses
xmp_diode PB PB VIN VIN sg13_hv_pmos w=4u l=4u ng=1

* pull PB to VIN when off, so the OTA tail is cut; minimum size, it only holds a gate node
xmp_off PB EN_I VIN VIN sg13_hv_pmos w=1u l=0.4u ng=1
.ends bias_mirror
