* A block that places a subcircuit nobody defines
.subckt inv vdd vss a y
Mp y a vdd vdd pmos_lvt l=21n nfin=2
Mn y a vss vss nmos_lvt l=21n nfin=2
.ends inv
.subckt pair vdd vss a y
Xi1 vdd vss a m inv
Xi2 vdd vss m y inverter
.ends pair
Xdut vdd 0 in out pair
.end
