kanso-rail psrr: DC supply rejection at 1 mA
.include $ROOT/netlist/kanso_rail_core.spice
.include $ROOT/netlist/kanso_rail.spice
.include $ROOT/benches/fixture.spice
.param ret=0
.param iload=1m

vsupply SUPPLY 0 {vdd} ac 1
rsupply SUPPLY VIN 0.5
ven EN_DRIVE 0 {vdd}
xsources VIN VREF IBIAS EN EN_DRIVE bench_sources
xdut VIN VOUT 0 EN VREF IBIAS RET kanso_rail
* RET from the domain's own logic: low (retention off) unless ret = 1
vret RET_CTRL 0 {ret}
xret VOUT RET_CTRL RET ret_driver
xdecap VOUT domain_decap
iload VOUT 0 {iload}

* start the operating point from the regulated state: from zero it went singular in the divider's
* rhigh (tt, 1.5 V, 2 mA) or the soft-start rppd (ss_cold, one mismatch sample), and ngspice's
* transient fallback then failed or never finished
.nodeset v(VOUT)={1.2 - 0.3 * ret} v(xdut.xcore.reff)={0.6 - 0.15 * ret} v(xdut.xcore.gate)={vdd - 0.6}
* the retention select in the state that RET asks for
.nodeset v(xdut.xcore.ret_h)={vdd * ret} v(xdut.xcore.ret_hb)={vdd * (1 - ret)}

.control
* an operating point that falls back to a transient runs it for 100 us, twenty of REFF's time
* constants in retention: ngspice's default 10 us stopped short (loop bench, ss_hot, 1.5 V,
* 200 uA in retention: 0.8979 V in place of 0.9000 V)
optran 1 1 1 100n 100u 0
op
let vout_op = v(vout)
echo "vout_v = $&vout_op"
ac lin 1 1 1
let psrr = -db(v(vout))
if op1.vout_op > 1.164
  if op1.vout_op < 1.236
    echo "psrr_db = $&psrr"
  end
end
.endc
.end
