* pass_device: sg13_hv PMOS pass transistor
.subckt pass_device VIN GATE VOUT

* W = 1000 um in 100 fingers of 10 um, L = 0.4 um (the rule minimum)
* 2 mA at 1.5 V, ss, 100 C needs about 170 um with the gate at 0.2 V and 0.29 V of dropout. Six times that
* keeps the gate swing from 20 uA to 2 mA at 0.27 to 0.36 V over the corners, with the gate at 0.58 V
* or more at 2 mA (ss, -20 C, 1.5 V), and 1.5 pF of gate (tt, gate at 1.0 V).
xmp_pass VOUT GATE VIN VIN sg13_hv_pmos w=1000u l=0.4u ng=100

.ends pass_device
