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
