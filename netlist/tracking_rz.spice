* tracking_rz: a triode PMOS beside Rz whose conductance follows the load
.subckt tracking_rz VOUT CC_ZERO SENSE GND

* Rz falls as hm_ota's boosted Gm rises, so the shelf beta Gm Rz stays put at 2 mA. The triode
* device's gate comes from a PMOS diode sourced at VOUT that carries a copy of the sense current, so
* its VSG follows the load whatever VIN is (a gate on GATE would never conduct). At 20 uA the copy
* is nA and the triode device is off

* one unit of hm_ota's sense diode (eight units there): an eighth of the sense current
xmn_rzcopy RZG SENSE GND GND sg13_hv_nmos w=2u l=4u ng=1
* the triode device's unit, 4 um by 0.4 um: weak inversion at 0.2 uA, so its channel conductance
* is the diode current over U_T times the width ratio
xmp_rzdiode RZG RZG VOUT VOUT sg13_hv_pmos w=4u l=0.4u ng=1
* twelve diode units: about 12 kOhm beside the 9.8 kOhm at ff_cold, 2 mA, 1.8 V (sense copy about
* 0.19 uA), which holds the gain margin there with hm_ota's two boost copies; six left 10.9 dB
xmp_rz CC_ZERO RZG VOUT VOUT sg13_hv_pmos w=48u l=0.4u ng=8

.ends tracking_rz
