ret_shift: ret_level's level shifter alone, RET switched with VOUT at the retention level's low end
* the leaf netlist: the regulator configuration lists only the drawn core
.include $ROOT/netlist/ret_level.spice

* supply, and ret_level's own supply current through vmeter
vvin VIN_SOURCE 0 {vdd}
rvin VIN_SOURCE VIN_BUS 0.5
vmeter VIN_BUS VIN 0

* VOUT at 0.873 V, 3% under 0.9 V: the least gate drive that RET's NMOS see in retention
vvout VOUT 0 0.873
* reference through its 50 kOhm source; REFF through the soft-start's 490 kOhm, as in the core
vvref VREF_SOURCE 0 0.6
rvref VREF_SOURCE VREF 50k
rsoft VREF REFF 490k
cref REFF 0 2.4p
* on: EN_I at VIN
ven EN_I 0 {vdd}

* RET: 0, up to VOUT at 20 us, down at 60 us, with 1 ns edges through 2 kOhm, as an inverter drives it
vret RET_SOURCE 0 pwl(0 0 20u 0 20.001u 0.873 60u 0.873 60.001u 0)
rret RET_SOURCE RET 2k

* the bias pin's 1 uA, from the supply ahead of vmeter, into a diode as bias_mirror's (two units of
* 2 um by 4 um), for the join timer
ibias VIN_BUS IBIAS 1u
xmn_bias IBIAS IBIAS 0 0 sg13_hv_nmos w=4u l=4u ng=1

xdut VIN 0 VOUT RET VREF REFF EN_I RET_H RET_HB IBIAS ret_level

.control
save v(ret_h) i(vmeter)
tran 10n 100u 0 10n
* RET_H settled in each state, and ret_level's supply current there (leakage only when static)
meas tran ret_h_low_v avg v(ret_h) from=15u to=20u
meas tran ret_h_high_v avg v(ret_h) from=55u to=60u
meas tran ret_h_after_v avg v(ret_h) from=95u to=100u
meas tran i_low_a avg i(vmeter) from=15u to=20u
meas tran i_high_a avg i(vmeter) from=55u to=60u
let i_low_na = 1e9 * abs(i_low_a)
let i_high_na = 1e9 * abs(i_high_a)
echo "ret_h_low_v = $&ret_h_low_v"
echo "ret_h_high_v = $&ret_h_high_v"
echo "ret_h_after_v = $&ret_h_after_v"
echo "i_low_na = $&i_low_na"
echo "i_high_na = $&i_high_na"
.endc
.end
