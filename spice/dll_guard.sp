* False-lock guard

* inverter, 2 fins
.subckt guard_inv vdd vss a y
Mp y a vdd vdd pmos_lvt l=21n nfin=2
Mn y a vss vss nmos_lvt l=21n nfin=2
.ends guard_inv

.subckt guard_nand2 vdd vss a b y
Mpa y a vdd vdd pmos_lvt l=21n nfin=2
Mpb y b vdd vdd pmos_lvt l=21n nfin=2
Mna y a x vss nmos_lvt l=21n nfin=2
Mnb x b vss vss nmos_lvt l=21n nfin=2
Cw x vss {cwire}
.ends guard_nand2

.subckt guard_nand3 vdd vss a b c y
Mpa y a vdd vdd pmos_lvt l=21n nfin=2
Mpb y b vdd vdd pmos_lvt l=21n nfin=2
Mpc y c vdd vdd pmos_lvt l=21n nfin=2
Mna y a x1 vss nmos_lvt l=21n nfin=3
Mnb x1 b x2 vss nmos_lvt l=21n nfin=3
Mnc x2 c vss vss nmos_lvt l=21n nfin=3
Cw1 x1 vss {cwire}
Cw2 x2 vss {cwire}
.ends guard_nand3

.subckt guard_nor2 vdd vss a b y
Mpa x a vdd vdd pmos_lvt l=21n nfin=2
Mpb y b x vdd pmos_lvt l=21n nfin=2
Mna y a vss vss nmos_lvt l=21n nfin=2
Mnb y b vss vss nmos_lvt l=21n nfin=2
Cw x vss {cwire}
.ends guard_nor2

* decode: 0011 locked, 000x short, anything else long
.subckt dll_guard vdd vss tq1 tq2 tq3 tq4 tq3b guard_en pass long short
Xg1 vdd vss tq1 tq2 low12 guard_nor2
Xg2 vdd vss low12 tq3 tq4 okb guard_nand3
Xg3 vdd vss low12 tq3b shortb guard_nand2
Xg4 vdd vss okb shortb longb guard_nand2
Xg5 vdd vss longb long guard_inv
Xg6 vdd vss shortb short guard_inv
Xg7 vdd vss guard_en okb pass guard_nand2

* wire loads
Cw17 okb vss {cwire}
Cw18 shortb vss {cwire}
Cw37 longb vss {cwire}
Cw38 low12 vss {cwire}
.ends dll_guard
