kanso-rail iq: input current less load at 20 uA, from a transient
.include $ROOT/netlist/kanso_rail_core.spice
.include $ROOT/netlist/kanso_rail.spice
.include $ROOT/benches/fixture.spice
.param iload=20u

vsupply SUPPLY 0 {vdd}
rsupply SUPPLY VIN 0.5
ven EN_DRIVE 0 {vdd}
xsources VIN VREF IBIAS EN EN_DRIVE bench_sources
xdut VIN VOUT 0 EN VREF IBIAS kanso_rail
xdecap VOUT domain_decap
vmeter VOUT LOAD 0
iload LOAD 0 {iload}

* start the operating point from the regulated state: from zero it went singular in the divider's
* rhigh (tt, 1.5 V, 2 mA) or the soft-start rppd (ss_cold, one mismatch sample), and ngspice's
* transient fallback then failed or never finished
.nodeset v(VOUT)=1.2 v(xdut.xcore.reff)=0.6 v(xdut.xcore.gate)={vdd - 0.6}

.control
save v(vout) i(vsupply) i(vmeter)
tran 50n 100u 0 200n
meas tran vout avg v(vout) from=50u to=100u
meas tran isupply avg i(vsupply) from=50u to=100u
meas tran iout avg i(vmeter) from=50u to=100u
let iq = (-isupply - iout) * 1e6
echo "vout_v = $&vout"
if vout > 1.164
  if vout < 1.236
    echo "iq_ua = $&iq"
  end
end
.endc
.end
