kanso-rail ret: start-up with RET high, exit from retention, entry into it
.include $ROOT/netlist/kanso_rail_core.spice
.include $ROOT/netlist/kanso_rail.spice
.include $ROOT/benches/fixture.spice
.param iload=20u

vsupply SUPPLY 0 {vdd}
rsupply SUPPLY VIN 0.5
xsources VIN VREF IBIAS EN EN_DRIVE bench_sources
xdut VIN VOUT 0 EN VREF IBIAS RET kanso_rail
xdecap VOUT domain_decap
* the load: iload once the output is above 0.2 V, resistive below, so that it cannot pull the output
* under ground while the regulator is off
bload VOUT 0 i = {iload} * min(1, max(v(VOUT), 0) / 0.2)

* enable at 2 us with RET high (the domain's logic, powered from VOUT, drives it up with the output);
* RET low at 40 us, high again at 80 us (measure/post.py)
ven EN_DRIVE 0 pwl(0 0 2u 0 2.02u {vdd})
vret RET_CTRL 0 pwl(0 1 40u 1 40.02u 0 80u 0 80.02u 1)
xret VOUT RET_CTRL RET ret_driver

.control
save v(vout)
tran 20n 130u 0 20n
wrdata ret.txt v(vout)
.endc
.end
