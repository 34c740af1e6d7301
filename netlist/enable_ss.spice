* enable_ss: enable buffer, power-up hold, gate pull-up and soft-start
.subckt enable_ss VIN GND EN VREF REFF GATE EN_I BIAS_EN IBIAS READY_I VOUT DONE_N

* bias enable, from EN alone
* the bias runs while the regulator is held off, so the replica in hm_ota can tell when to release
* PMOS twice the NMOS width: threshold near mid-supply
xmn_en ENB EN GND GND sg13_hv_nmos w=1u l=0.45u ng=1
xmp_en ENB EN VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1
* drives bias_mirror's leg switch and pull-up
xmn_bias BIAS_EN ENB GND GND sg13_hv_nmos w=1u l=0.45u ng=1
xmp_bias BIAS_EN ENB VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1

* release comparator
* The replica's current, up to 62 nA once VIN gives it headroom, comes in on READY_I into an NMOS
* diode whose copy pulls NREADY down against copies of PREF: 31 nA until it is ready, 16 nA after,
* so the replica must fall to a quarter of its current to clear it. NREADY is low when ready, the
* state that an operating point's gmin steps start from
* W/L half a bias diode unit, L = 4 um: 0.5 to 0.7 V at 62 nA, which keeps the replica saturated
xmn_ready_diode READY_I READY_I GND GND sg13_hv_nmos w=1u l=4u ng=1
xmn_ready_copy NREADY READY_I GND GND sg13_hv_nmos w=1u l=4u ng=1
* references from the bench bias through a leg of their own, not from PB: PB carries the load
* boost, which in dropout after the release tripled the references while the replica, at the edge of
* its headroom, could not follow, and the hold released and cleared up to six times on a 1 ms VIN
* ramp. The replica stays on PB, so the boost only widens the hysteresis
* leg and diode as the bias mirror's PB leg (62 nA), off with BIAS_EN low. A 16 nA leg left the
* loop bench's operating point at tt, 1.5 V, 200 uA with no homotopy that finished
xmn_pref_leg PREF_LEG IBIAS GND GND sg13_hv_nmos w=2u l=36u ng=1
* minimum switch, as the bias mirror's
xmn_pref_switch PREF BIAS_EN PREF_LEG GND sg13_hv_nmos w=1u l=0.45u ng=1
* PMOS diode, the PB diode's size
xmp_pref PREF PREF VIN VIN sg13_hv_pmos w=2u l=4u ng=1
* a quarter of the diode's W/L each (1/8 against 1/2), 16 nA. At 8 nA each, with the replica at
* 31 nA, NREADY's 46 fF of extracted wiring held the release back (ss_cold, 1.5 V, 10 us VIN ramp)
xmp_ready_ref1 NREADY PREF VIN VIN sg13_hv_pmos w=1u l=8u ng=1
xmp_ready_ref2 REF2 PREF VIN VIN sg13_hv_pmos w=1u l=8u ng=1
* minimum switch, on until ready
xmp_ready_ref2_switch NREADY READY REF2 VIN sg13_hv_pmos w=1u l=0.4u ng=1
* not ready while the bias is off, so each enable waits for the replica. With the bias on, its
* leakage (picoamps against the copies' tens of nanoamps) reads not ready if the bias goes away
xmp_leak NREADY BIAS_EN VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1
* minimum inverter to full logic levels
xmn_ready READY NREADY GND GND sg13_hv_nmos w=1u l=0.45u ng=1
xmp_ready READY NREADY VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1

* enable buffer: OFF = NAND of EN and READY
* DISCHARGE follows EN_I by one stage: the bottom plate opens before the cap is shorted
* series NMOS twice the inverters' width, so the threshold stays near mid-supply
xmn_in OFF EN STACK GND sg13_hv_nmos w=2u l=0.45u ng=1
xmn_in_ready STACK READY GND GND sg13_hv_nmos w=2u l=0.45u ng=1
xmp_in OFF EN VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1
xmp_in_ready OFF READY VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1
* twice the first stage: drives the pull-up and both switch stages
xmn_enable EN_I OFF GND GND sg13_hv_nmos w=2u l=0.45u ng=1
xmp_enable EN_I OFF VIN VIN sg13_hv_pmos w=4u l=0.4u ng=1
xmn_discharge DISCHARGE EN_I GND GND sg13_hv_nmos w=1u l=0.45u ng=1
xmp_discharge DISCHARGE EN_I VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1

* gate pull-up
* full VIN of drive when off. 8 um, because while the regulator is held off with the bias running
* the OTA pulls the gate down with its full 8 uA: 2 um let the gate fall to 0.3 V at VIN = 0.9 V
* on a VIN ramp (ss_cold)
xmp_gate GATE EN_I VIN VIN sg13_hv_pmos w=8u l=0.4u ng=1

* output clamp
* Holds VOUT at GND while the regulator is off and after the release until the pass device conducts.
* Without it the gate's first fall from VIN, before the pass device turns on, pulls VOUT below
* GND through Cc (37 mV at ss_cold, 20 uA)
* one 10 um finger of the pass device's 100: carries a hundredth of the pass current
xmp_detect DETECT GATE VIN VIN sg13_hv_pmos w=10u l=0.4u ng=1
* a 64th of a bias diode unit (W/L 1/64 against 1/2), 16 nA: DETECT rises once the pass device
* carries about 1.6 uA, a thirteenth of the lightest load's current
xmn_detect_sink DETECT IBIAS GND GND sg13_hv_nmos w=0.5u l=32u ng=1
* DONE_N (a port: while high it holds bias_mirror's start leg on) falls once DETECT rises and stays
* low until the regulator is off again, whatever the
* gate does on a load release. Low is the done state, the one that an operating point's gmin steps
* start from
xmn_done DONE_N DETECT GND GND sg13_hv_nmos w=1u l=0.45u ng=1
* set while off; minimum size, it overrides the keeper
xmp_done_set DONE_N EN_I VIN VIN sg13_hv_pmos w=1u l=0.4u ng=1
* minimum inverters to the clamp's gate
xmn_done_inv DONE DONE_N GND GND sg13_hv_nmos w=1u l=0.45u ng=1
xmp_done_inv DONE DONE_N VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1
xmn_clamp_drive CLAMP DONE GND GND sg13_hv_nmos w=1u l=0.45u ng=1
xmp_clamp_drive CLAMP DONE VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1
* keeper; long, so the set wins
xmn_done_keep DONE_N DONE GND GND sg13_hv_nmos w=1u l=4u ng=1
* about 0.5 kOhm at ss, -20 C against the Cc current into VOUT as the gate first falls, which the
* start leg raises (the OTA at up to three times its rest bias). At 5 um, with the start leg then at
* the PB leg's size, the output fell to -9.3 mV at ss_cold, 1.5 V, 20 uA (schematic), against the
* -10 mV of startup_floor; at 10 um it reads -4.3 mV there (extraction)
xmn_clamp VOUT CLAMP GND GND sg13_hv_nmos w=10u l=0.45u ng=1

* soft-start series resistor, rppd
* 8 x 120 um at 0.5 um: about 490 kOhm; with the 50 kOhm source and 2.4 pF, tau 1.3 us
xr_soft1 VREF SOFT1 GND rppd w=0.5u l=120u b=0
xr_soft2 SOFT1 SOFT2 GND rppd w=0.5u l=120u b=0
xr_soft3 SOFT2 SOFT3 GND rppd w=0.5u l=120u b=0
xr_soft4 SOFT3 SOFT4 GND rppd w=0.5u l=120u b=0
xr_soft5 SOFT4 SOFT5 GND rppd w=0.5u l=120u b=0
xr_soft6 SOFT5 SOFT6 GND rppd w=0.5u l=120u b=0
xr_soft7 SOFT6 SOFT7 GND rppd w=0.5u l=120u b=0
xr_soft8 SOFT7 REFF GND rppd w=0.5u l=120u b=0

* soft-start capacitor
* 40 um square: 2.4 pF, against tens of fF of OTA gate; bottom plate on the switched node.
* With 3.2 pF (tau 1.7 us) the 10 us VIN ramp settled 20.2 us after its start (ss_cold, 1.5 V,
* 20 uA, schematic, the hold's comparator then at half its current); with 1.6 pF it peaked at
* 1.348 V (ff_hot, 1.8 V, 20 uA), over the 1.32 V row: the release comes mid-ramp there.
xc_soft REFF BOTTOM cap_cmim w=40u l=40u

* bottom-plate switch
* the only switch in the charging path, with its source at GND: full VIN of drive,
* a few kOhm at ss, -20 C against 540 kOhm
xmn_bottom BOTTOM EN_I GND GND sg13_hv_nmos w=2u l=0.45u ng=1

* discharge switch across the cap
* closes only after the bottom plate is open, so nothing from VREF reaches GND;
* strong while the cap holds 0.6 V, weak near zero, where time is plentiful
xmn_short REFF DISCHARGE BOTTOM GND sg13_hv_nmos w=2u l=0.45u ng=1
.ends enable_ss
