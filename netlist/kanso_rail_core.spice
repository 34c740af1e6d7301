* kanso_rail_core: the regulator from pass device to divider, feedback broken out
.subckt kanso_rail_core VIN VOUT GND EN VREF IBIAS RET FB_DIV FB_AMP

* bias and enable
xbias VIN GND IBIAS BIAS_EN DONE_N FB_LOW PB bias_mirror
xenable VIN GND EN VREF REFF GATE EN_I BIAS_EN IBIAS READY_I VOUT DONE_N enable_ss
* retention: RET from the domain selects 0.9 V, by scaling REFF to 0.45 V on a 4.9 us ramp
xret VIN GND VOUT RET VREF REFF EN_I RET_H RET_HB IBIAS ret_level

* error amplifier, pass device, divider
xota VIN GND REFF FB_AMP GATE PB SENSE VREF READY_I NFB FB_LOW RET_H hm_ota
* the wake detector on VOUT, into the OTA's NFB
xwake VIN GND VOUT PB NFB wake_detector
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

* load-tracking Rz beside xrz
xtrack VOUT CC_ZERO SENSE GND tracking_rz

.ends kanso_rail_core
