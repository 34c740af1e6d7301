* wake_detector: pulls hm_ota's NFB up while VOUT falls fast, the domain waking
* A common-gate NMOS whose source rides on VOUT through a capacitor: a sag of dV raises its current
* by exp(dV / n U_T), ten times at 80 mV (27 C) to 95 mV (100 C), whatever the OTA's tail is doing;
* a PMOS mirror doubles it into NFB, and the OTA's pull-down multiplies that by eight onto the pass
* gate. A rising VOUT (start-up, release, VIN ramps) turns it off. It draws 0.14 uA at rest (tt).
.subckt wake_detector VIN GND VOUT PB NFB

* bias leg, a copy of PB into two stacked NMOS diodes
* W = 1 um L = 4 um, half the PB diode's W/L: 31 nA at rest, more with the load boost
xmp_bias VB1 PB VIN VIN sg13_hv_pmos w=1u l=4u ng=1
* the bias mirror's NMOS unit, weak at 31 nA; two of them put VB1 two gate drops up, so that SRC
* rests one gate drop (0.4 to 0.5 V) above GND, with room to fall with VOUT
xmn_stack1 VB1 VB1 VB0 GND sg13_hv_nmos w=2u l=4u ng=1
xmn_stack0 VB0 VB0 GND GND sg13_hv_nmos w=2u l=4u ng=1

* common-gate detector
* the size of xmn_stack1 over a diode of xmn_stack0's size: it carries the leg's 31 nA at rest with
* SRC at VB0
xmn_cg DET VB1 SRC GND sg13_hv_nmos w=2u l=4u ng=1
* diode-connected, so that a rise of VOUT that lifts SRC is pulled back within microseconds. As a
* current source it took 80 us at 31 nA, and the output sat 30 mV low for 10 us after start-up
* (ss_hot, 1.5 V, 2 mA), the detector off and its cancel still sinking
xmn_sink SRC SRC GND GND sg13_hv_nmos w=2u l=4u ng=1
* 36 um square, 2 pF against about 25 fF at SRC, which then follows VOUT; while VOUT falls it
* carries the detector's current. Undershoot at ss_hot, 1.5 V: 166 mV with 1 pF, 152 mV with 2 pF,
* 151 mV with 3 pF (schematic)
xc_sense VOUT SRC cap_cmim w=36u l=36u

* PMOS mirror into NFB
* W = 2 um L = 1 um: short, so that DET, about 25 fF held by 31 nA, reacts within C n U_T / I = 30 ns
xmp_diode DET DET VIN VIN sg13_hv_pmos w=2u l=1u ng=1
* two copies: 152 mV of undershoot at ss_hot, 1.5 V and 3.79 uA at tt; three gave 140 mV and
* 3.83 uA (schematic)
xmp_out1 NFB DET VIN VIN sg13_hv_pmos w=2u l=1u ng=1
xmp_out2 NFB DET VIN VIN sg13_hv_pmos w=2u l=1u ng=1

* the injection's resting current taken back from NFB
* two units of xmn_stack0's size on VB0, 2 x 31 nA, so that NFB's diode carries the OTA's own current
* at rest: without them the 62 nA against NFB's 62 nA moved the output by up to 30 mV (1.2307 V at
* ff_hot, 1.8 V, 2 mA)
xmn_cancel1 NFB VB0 GND GND sg13_hv_nmos w=2u l=4u ng=1
xmn_cancel2 NFB VB0 GND GND sg13_hv_nmos w=2u l=4u ng=1
.ends wake_detector
