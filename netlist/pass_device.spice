* pass_device: sg13_hv PMOS pass transistor
.subckt pass_device VIN GATE VOUT SENSE

* W = 1000 um in 100 fingers of 10 um, L = 0.4 um (the rule minimum)
* 2 mA at 1.5 V, ss, 100 C needs about 170 um with the gate at 0.2 V and 0.29 V of dropout. Six times that
* keeps the gate swing from 20 uA to 2 mA at 0.27 to 0.36 V over the corners, with the gate at 0.58 V
* or more at 2 mA (ss, -20 C, 1.5 V), and 1.5 pF of gate (tt, gate at 1.0 V).
xmp_pass VOUT GATE VIN VIN sg13_hv_pmos w=1000u l=0.4u ng=100

* sense finger for hm_ota's load boost: the same L, 0.5 um wide, 1/2000 of the pass device's width.
* Its drain sits on hm_ota's sense diode (0.45 to 0.65 V), not at VOUT: with the larger VSD it
* carries 1/1700 to 1/1300 of the load at 2 mA, a little more at 1.5 V than at 1.8 V
xmp_sense SENSE GATE VIN VIN sg13_hv_pmos w=0.5u l=0.4u ng=1

.ends pass_device
