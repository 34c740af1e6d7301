* kanso_rail_core: the regulator from pass device to divider, feedback broken out
.subckt kanso_rail_core VIN VOUT GND EN VREF IBIAS FB_DIV FB_AMP

* bias and enable
xbias VIN GND IBIAS EN_I PB bias_mirror
xenable VIN GND EN VREF REFF GATE EN_I enable_ss

* error amplifier, pass device, divider
xota VIN GND REFF FB_AMP GATE PB SENSE hm_ota
xpass VIN GATE VOUT SENSE pass_device
xdivider VOUT FB_DIV GND fb_divider

* Miller capacitor, 26 pF in four 6.5 pF units, with its nulling resistor
* each unit stays inside the largest MIM device the kit allows (75 um square, 8 pF in the PCell).
* Above the zero the loop gain sits on a shelf of beta Gm Rz, which set the gain margin at 2 mA
* whatever Cc is; the 20 uA margin then needs Cc: 18 pF left 43 deg at ff_hot even with 11 kOhm
xcc1 GATE CC_ZERO cap_cmim w=65.8u l=65.8u
xcc2 GATE CC_ZERO cap_cmim w=65.8u l=65.8u
xcc3 GATE CC_ZERO cap_cmim w=65.8u l=65.8u
xcc4 GATE CC_ZERO cap_cmim w=65.8u l=65.8u
* 9.8 kOhm of rppd: the shelf 14 dB under unity at ff_cold, 2 mA with a fixed bias; 20 kOhm left 5.6 dB
xrz CC_ZERO VOUT GND rppd w=1u l=38u b=0

* load-tracking Rz: a triode PMOS beside xrz, so that Rz falls as hm_ota's boosted Gm rises and the
* shelf beta Gm Rz stays put at 2 mA. Its gate comes from a PMOS diode sourced at VOUT that carries
* a copy of the sense current, so its VSG follows the load whatever VIN is (a gate on GATE would
* never conduct). At 20 uA the copy is nA and the triode device is off
* one unit of hm_ota's sense diode (eight units there): an eighth of the sense current
xmn_rzcopy RZG SENSE GND GND sg13_hv_nmos w=2u l=4u ng=1
* the triode device's unit, 4 um by 0.4 um: weak inversion at 0.2 uA, so its channel conductance
* is the diode current over U_T times the width ratio
xmp_rzdiode RZG RZG VOUT VOUT sg13_hv_pmos w=4u l=0.4u ng=1
* twelve diode units: about 12 kOhm beside the 9.8 kOhm at ff_cold, 2 mA, 1.8 V (sense copy about
* 0.19 uA), which holds the gain margin there with hm_ota's two boost copies; six left 10.9 dB
xmp_rz CC_ZERO RZG VOUT VOUT sg13_hv_pmos w=48u l=0.4u ng=8

.ends kanso_rail_core
