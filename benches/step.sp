kanso-rail step: 20 uA to 2 mA and back, 1 us edges
.include $ROOT/netlist/kanso_rail_core.spice
.include $ROOT/netlist/kanso_rail.spice
.include $ROOT/benches/fixture.spice
.param ret=0

vsupply SUPPLY 0 {vdd}
rsupply SUPPLY VIN 0.5
ven EN_DRIVE 0 {vdd}
xsources VIN VREF IBIAS EN EN_DRIVE bench_sources
xdut VIN VOUT 0 EN VREF IBIAS RET kanso_rail
* RET from the domain's own logic: low (retention off) unless ret = 1
vret RET_CTRL 0 {ret}
xret VOUT RET_CTRL RET ret_driver
xdecap VOUT domain_decap

* light load and the step on top; edges at 50 us and 100 us (measure/post.py)
rlight VOUT 0 60k
istep VOUT 0 pwl(0 0 50u 0 51u 1.98m 100u 1.98m 101u 0)

.control
save v(vout)
tran 20n 150u 0 20n
wrdata step.txt v(vout)
.endc
.end
