kanso-rail ramp: VIN from 0 to vdd in tramp with EN tied to VIN, resistive load
.include $ROOT/netlist/kanso_rail_core.spice
.include $ROOT/netlist/kanso_rail.spice
.include $ROOT/benches/fixture.spice
.param ret=0
.param iload=20u tramp=10u

* ramp from 2 us; EN follows VIN through its 1 kOhm
vsupply SUPPLY 0 pwl(0 0 2u 0 {2u + tramp} {vdd})
rsupply SUPPLY VIN 0.5
xsources VIN VREF IBIAS EN VIN bench_sources
xdut VIN VOUT 0 EN VREF IBIAS RET kanso_rail
* RET from the domain's own logic: low (retention off) unless ret = 1
vret RET_CTRL 0 {ret}
xret VOUT RET_CTRL RET ret_driver
xdecap VOUT domain_decap
rload VOUT 0 {1.2/iload}

* settling counts from the ramp's start for ramps up to 10 us, from its end for slower ones
.csparam edge={tramp > 10.5u ? 2 + tramp * 1e6 : 2}
.csparam tstop={2u + tramp + 48u}
* longest step: a five-thousandth of the ramp, at least 20 ns (up to a 100 us ramp) and at most
* 100 ns (the 1 ms ramp). At 200 ns on the 1 ms ramp the figures had matched a 20 ns run to 0.1 mV,
* but with the retention parts the step shrank to nothing as the hold released at ss_cold, 2 mA
* ("Timestep too small" at 874 us; 100, 150 and 400 ns ran through there); with 500 ns or 2 us,
* runs had stopped so where the hold releases
.csparam tmax={min(100n, max(20n, tramp / 5000))}

.control
save v(vout)
tran 20n $&tstop 0 $&tmax
wrdata ramp.txt v(vout)
echo "edge_us = $&edge"
.endc
.end
