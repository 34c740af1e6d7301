kanso-rail func: enable, 20 uA, 2 mA, 20 uA, power-down
.include $ROOT/netlist/kanso_rail_core.spice
.include $ROOT/netlist/kanso_rail.spice
.include $ROOT/benches/fixture.spice
.param ret=0

vsupply SUPPLY 0 {vdd}
rsupply SUPPLY VIN 0.5
xsources VIN VREF IBIAS EN EN_DRIVE bench_sources
xdut VIN VOUT 0 EN VREF IBIAS RET kanso_rail
* RET from the domain's own logic: low (retention off) unless ret = 1
vret RET_CTRL 0 {ret}
xret VOUT RET_CTRL RET ret_driver
xdecap VOUT domain_decap

* enable at 5 us, step 60 to 110 us, power-down at 160 us (measure/post.py)
* the step only flows while the output regulates
ven EN_DRIVE 0 pwl(0 0 5u 0 5.02u {vdd} 160u {vdd} 160.02u 0)
rlight VOUT 0 60k
istep VOUT 0 pwl(0 0 60u 0 61u 1.98m 110u 1.98m 111u 0)

.control
save v(vout) i(v.xsources.vref)
tran 20n 200u 0 20n
wrdata func.txt v(vout) i(v.xsources.vref)
.endc
.end
