kanso-rail ret_func: enable, 1.2 V, retention at 0.9 V, 1.2 V again, the 2 mA step, power-down in retention
.include $ROOT/netlist/kanso_rail_core.spice
.include $ROOT/netlist/kanso_rail.spice
.include $ROOT/benches/fixture.spice

vsupply SUPPLY 0 {vdd}
rsupply SUPPLY VIN 0.5
xsources VIN VREF IBIAS EN EN_DRIVE bench_sources
xdut VIN VOUT 0 EN VREF IBIAS RET kanso_rail
xdecap VOUT domain_decap

* enable at 5 us, RET high from 40 to 80 us, step 120 to 160 us, RET high again at 170 us and EN
* low at 200 us with it high: off whatever RET is (measure/post.py)
* the step only flows while the output regulates; 60 kOhm is 20 uA at 1.2 V, 15 uA at 0.9 V
ven EN_DRIVE 0 pwl(0 0 5u 0 5.02u {vdd} 200u {vdd} 200.02u 0)
vret RET_CTRL 0 pwl(0 0 40u 0 40.02u 1 80u 1 80.02u 0 170u 0 170.02u 1)
xret VOUT RET_CTRL RET ret_driver
rlight VOUT 0 60k
istep VOUT 0 pwl(0 0 120u 0 121u 1.98m 160u 1.98m 161u 0)

.control
save v(vout) i(v.xsources.vref)
* steps of 15 ns at most: at 20 ns, the step after EN's fall at 200 us shrank to nothing at tt,
* 1.5 V ("Timestep too small", the regulator in retention with its join timer); 10 and 15 ns ran
* through at every point
tran 20n 240u 0 15n
wrdata ret_func.txt v(vout) i(v.xsources.vref)
.endc
.end
