* enable_ss: enable buffer, gate pull-up and soft-start
.subckt enable_ss VIN GND EN VREF REFF GATE EN_I

* enable buffer
* DISCHARGE follows EN_I by one stage: the bottom plate opens before the cap is shorted
* PMOS twice the NMOS width: threshold near mid-supply
xmn_in OFF EN GND GND sg13_hv_nmos w=1u l=0.45u ng=1
xmp_in OFF EN VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1
* twice the first stage: drives bias_mirror, the pull-up and both switch stages
xmn_enable EN_I OFF GND GND sg13_hv_nmos w=2u l=0.45u ng=1
xmp_enable EN_I OFF VIN VIN sg13_hv_pmos w=4u l=0.4u ng=1
xmn_discharge DISCHARGE EN_I GND GND sg13_hv_nmos w=1u l=0.45u ng=1
xmp_discharge DISCHARGE EN_I VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1

* gate pull-up
* full VIN of drive when off: tens of uA, 17 pF to VIN in well under 2 us at ss, 1.5 V
xmp_gate GATE EN_I VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1

* soft-start series resistor, rppd
* 8 x 120 um at 0.5 um: about 490 kOhm; with the 50 kOhm source and 4 pF, tau 2.2 us
xr_soft1 VREF SOFT1 GND rppd w=0.5u l=120u b=0
xr_soft2 SOFT1 SOFT2 GND rppd w=0.5u l=120u b=0
xr_soft3 SOFT2 SOFT3 GND rppd w=0.5u l=120u b=0
xr_soft4 SOFT3 SOFT4 GND rppd w=0.5u l=120u b=0
xr_soft5 SOFT4 SOFT5 GND rppd w=0.5u l=120u b=0
xr_soft6 SOFT5 SOFT6 GND rppd w=0.5u l=120u b=0
xr_soft7 SOFT6 SOFT7 GND rppd w=0.5u l=120u b=0
xr_soft8 SOFT7 REFF GND rppd w=0.5u l=120u b=0

* soft-start capacitor
* 52 um square: 4.06 pF, against tens of fF of OTA gate; bottom plate on the switched node
xc_soft REFF BOTTOM cap_cmim w=52u l=52u

* bottom-plate switch
* the only switch in the charging path, with its source at GND: full VIN of drive,
* a few kOhm at ss, -20 C against 540 kOhm
xmn_bottom BOTTOM EN_I GND GND sg13_hv_nmos w=2u l=0.45u ng=1

* discharge switch across the cap
* closes only after the bottom plate is open, so nothing from VREF reaches GND;
* strong while the cap holds 0.6 V, weak near zero, where time is plentiful
xmn_short REFF DISCHARGE BOTTOM GND sg13_hv_nmos w=2u l=0.45u ng=1
.ends enable_ss
