kanso-rail ramp: VIN from 0 to vdd in 10 us with EN tied to VIN, resistive load
.include $ROOT/netlist/kanso_rail_core.spice
.include $ROOT/netlist/kanso_rail.spice
.include $ROOT/benches/fixture.spice
.param iload=20u

* ramp from 2 us to 12 us; EN follows VIN through its 1 kOhm
vsupply SUPPLY 0 pwl(0 0 2u 0 12u {vdd})
rsupply SUPPLY VIN 0.5
xsources VIN VREF IBIAS EN VIN bench_sources
xdut VIN VOUT 0 EN VREF IBIAS kanso_rail
xdecap VOUT domain_decap
rload VOUT 0 {1.2/iload}

.control
save v(vout)
tran 20n 60u 0 20n
wrdata ramp.txt v(vout)
echo "edge_us = 2"
.endc
.end
