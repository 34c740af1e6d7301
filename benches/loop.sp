kanso-rail loop: Tian probe between FB_DIV and FB_AMP of the core
.include $ROOT/netlist/kanso_rail_core.spice
.include $ROOT/benches/fixture.spice
.param iload=20u

vsupply SUPPLY 0 {vdd}
rsupply SUPPLY VIN 0.5
ven EN_DRIVE 0 {vdd}
xsources VIN VREF IBIAS EN EN_DRIVE bench_sources
xcore VIN VOUT 0 EN VREF IBIAS FB_DIV FB_AMP kanso_rail_core
xdecap VOUT domain_decap
iload VOUT 0 {iload}

* probe: 0 V in the loop, current injected on the amplifier side
vprobe FB_DIV FB_AMP dc 0 ac 0
iprobe 0 FB_AMP dc 0 ac 0

* start the operating point from the regulated state: from zero it went singular in the divider's
* rhigh (tt, 1.5 V, 2 mA) or the soft-start rppd (ss_cold, one mismatch sample), and ngspice's
* transient fallback then failed or never finished
.nodeset v(VOUT)=1.2 v(xcore.reff)=0.6 v(xcore.gate)={vdd - 0.6}

.control
op
let vout = v(vout)
echo "vout_v = $&vout"
alter @vprobe[acmag] = 1
ac dec 40 1 100meg
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 1 100meg
wrdata loop_voltage.txt ac1.v(fb_amp) ac1.i(vprobe)
wrdata loop_current.txt ac2.v(fb_amp) ac2.i(vprobe)
.endc
.end
