kanso-rail startup: from the enable edge, resistive load
.include $ROOT/netlist/kanso_rail_core.spice
.include $ROOT/netlist/kanso_rail.spice
.include $ROOT/benches/fixture.spice
.param ret=0
.param iload=20u

vsupply SUPPLY 0 {vdd}
rsupply SUPPLY VIN 0.5
xsources VIN VREF IBIAS EN EN_DRIVE bench_sources
xdut VIN VOUT 0 EN VREF IBIAS RET kanso_rail
* RET from the domain's own logic: low (retention off) unless ret = 1
vret RET_CTRL 0 {ret}
xret VOUT RET_CTRL RET ret_driver
xdecap VOUT domain_decap
rload VOUT 0 {1.2/iload}

* enable at 2 us (measure/post.py)
ven EN_DRIVE 0 pwl(0 0 2u 0 2.02u {vdd})

.control
save v(vout)
tran 20n 60u 0 20n
wrdata startup.txt v(vout)
.endc
.end
