* kanso_rail: the regulator as placed, feedback joined
.subckt kanso_rail VIN VOUT GND EN VREF IBIAS
xcore VIN VOUT GND EN VREF IBIAS FB FB kanso_rail_core
.ends kanso_rail
