* kanso_rail_core: the regulator from pass device to divider, feedback broken out
.subckt kanso_rail_core VIN VOUT GND EN VREF IBIAS FB_DIV FB_AMP

* bias and enable
xbias VIN GND IBIAS EN_I PB bias_mirror
xenable VIN GND EN VREF REFF GATE EN_I enable_ss

* error amplifier, pass device, divider
xota VIN GND REFF FB_AMP GATE PB hm_ota
xpass VIN GATE VOUT pass_device
xdivider VOUT FB_DIV GND fb_divider

* Miller capacitor, 18 pF in two 9 pF units, with its nulling resistor
* Cc ~ beta Gm C_L / gm_p at 20 uA keeps the crossover near the output pole (gm_p / 300 pF,
* ~300 kHz); 14 pF left 43 deg at ff_cold, 200 uA. Top plate on GATE
xcc1 GATE CC_ZERO cap_cmim w=77.5u l=77.5u
xcc2 GATE CC_ZERO cap_cmim w=77.5u l=77.5u
* 20 kOhm of rppd puts the zero near 430 kHz, by the 20 uA crossover; 25 kOhm lifts the
* crossover at 200 uA cold until the gate pole takes the margin
xrz CC_ZERO VOUT GND rppd w=1u l=80u b=0

* estimated wire loads
cwire_gate GATE VIN 40f
cwire_vout VOUT GND 40f
cwire_fbdiv FB_DIV GND 10f
cwire_fbamp FB_AMP GND 10f
cwire_reff REFF GND 5f
cwire_pb PB VIN 5f
cwire_eni EN_I GND 5f
.ends kanso_rail_core
