* Nested blocks of known MOS count
.subckt inv vdd vss a y
Mp y a vdd vdd pmos_lvt l=21n nfin=2
Mn y a vss vss nmos_lvt l=21n nfin=2
Cw y vss {cwire}
.ends inv

* two inverters and a third device, the second inverter on a continuation line
.subckt pair vdd vss a y
Xi1 vdd vss a m inv
Xi2 vdd vss m
+ y inv
Mk y m vss vss nmos_lvt l=21n nfin=1
.ends pair

* the pair placed three times and one inverter: 3 x 5 + 2 = 17
.subckt chain vdd vss a y
Xp1 vdd vss a b pair
Xp2 vdd vss b c pair
Xp3 vdd vss c d pair
Xo vdd vss d y inv
R1 y vss 1k
.ends chain

vdd vdd 0 0.7
* chain and a bench inverter: 17 + 2 = 19
Xdut vdd 0 in out chain
Nload out2 out vdd vdd pmos_lvt l=21n nfin=12
Nload2 out2 out 0 0 nmos_lvt l=21n nfin=12
.control
meas tran m1 when v(out)=0.35
.endc
.end
