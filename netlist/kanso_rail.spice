* kanso_rail: the regulator as placed, feedback joined
.subckt kanso_rail VIN VOUT GND EN VREF IBIAS RET
xcore VIN VOUT GND EN VREF IBIAS RET FB FB kanso_rail_core
.ends kanso_rail
