* bench sources with their impedances, and the domain's decoupling
.subckt bench_sources VIN VREF IBIAS EN EN_DRIVE

* bias: 1 uA from the VIN node into the pin
ibias VIN IBIAS 1u
rbias VIN IBIAS 20meg
cbias VIN IBIAS 0.2p

* reference: 0.6 V through 50 kOhm
vref REF_SOURCE 0 0.6
rref REF_SOURCE VREF 50k
cref VREF 0 0.2p

* enable through 1 kOhm
ren EN_DRIVE EN 1k
.ends bench_sources

* 300 pF of cap_cmim in four 75 pF units
.subckt domain_decap VOUT
xc1 VOUT 0 cap_cmim w=223.6u l=223.6u
xc2 VOUT 0 cap_cmim w=223.6u l=223.6u
xc3 VOUT 0 cap_cmim w=223.6u l=223.6u
xc4 VOUT 0 cap_cmim w=223.6u l=223.6u
.ends domain_decap

* RET as the domain drives it: an sg13_lv inverter pair powered from VOUT (sg13_lv devices only
* between VOUT and GND). CTRL is the logic wanted, 0 or 1 (a control voltage, also a PWL); the
* first inverter sees CTRL times VOUT, a logic level of the domain's own
.subckt ret_driver VOUT CTRL RET
bin IN 0 v = v(VOUT) * v(CTRL)
xmn1 RETB IN 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xmp1 RETB IN VOUT VOUT sg13_lv_pmos w=1u l=0.13u ng=1
xmn2 RET RETB 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xmp2 RET RETB VOUT VOUT sg13_lv_pmos w=1u l=0.13u ng=1
.ends ret_driver
