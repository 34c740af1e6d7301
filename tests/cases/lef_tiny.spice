* the ports of the tiny layout that tests/test_write_lef.py draws: VIN on Metal3, EN on Metal2
* with a Metal3 piece joined by a Via2
.subckt tiny VIN EN
.ends tiny
