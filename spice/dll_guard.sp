* Tap samplers and false-lock guard

* inverter, 2 fins
.subckt guard_inv vdd vss a y
Mp y a vdd vdd pmos_lvt l=21n nfin=2
Mn y a vss vss nmos_lvt l=21n nfin=2
.ends guard_inv

* receiver inverter, 3 fins
.subckt guard_rx vdd vss a y
Mp y a vdd vdd pmos_lvt l=21n nfin=3
Mn y a vss vss nmos_lvt l=21n nfin=3
.ends guard_rx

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

* TSPC flop, rising edge; qb is dynamic while clk is low, so use it only
* where the clock runs at 200 MHz or faster
.subckt guard_tspc vdd vss clk d q qb
Mp1 x1 d vdd vdd pmos_lvt l=21n nfin=2
Mp2 a clk x1 vdd pmos_lvt l=21n nfin=2
Mn1 a d vss vss nmos_lvt l=21n nfin=1
Mp3 b clk vdd vdd pmos_lvt l=21n nfin=2
Mn2 b a x2 vss nmos_lvt l=21n nfin=2
Mn3 x2 clk vss vss nmos_lvt l=21n nfin=2
Mp4 qb b vdd vdd pmos_lvt l=21n nfin=2
Mn4 qb clk x3 vss nmos_lvt l=21n nfin=2
Mn5 x3 b vss vss nmos_lvt l=21n nfin=2
Xq vdd vss qb q guard_inv
Cw1 x1 vss {cwire}
Cw2 a vss {cwire}
Cw3 b vss {cwire}
Cw4 x2 vss {cwire}
Cw5 x3 vss {cwire}
Cw6 qb vss {cwire}
.ends guard_tspc

.subckt dll_guard vdd vss t1 t2 t3 t4 c0s c0w guard_en pass long short tq1 tq2 tq3 tq4

* tap receivers, alike on every tap
Xr1 vdd vss t1 r1 guard_rx
Xr2 vdd vss t2 r2 guard_rx
Xr3 vdd vss t3 r3 guard_rx
Xr4 vdd vss t4 r4 guard_rx
Xd1 vdd vss r1 d1 guard_inv
Xd2 vdd vss r2 d2 guard_inv
Xd3 vdd vss r3 d3 guard_inv
Xd4 vdd vss r4 d4 guard_inv

* tap samples on t0
Xq1 vdd vss c0s d1 tq1 tq1b guard_tspc
Xq2 vdd vss c0s d2 tq2 tq2b guard_tspc
Xq3 vdd vss c0s d3 tq3 tq3b guard_tspc
Xq4 vdd vss c0w d4 tq4 tq4b guard_tspc

* guard decode: 0011 locked, 000x short, anything else long
Xg1 vdd vss tq1 tq2 low12 guard_nor2
Xg2 vdd vss low12 tq3 tq4 okb guard_nand3
Xg3 vdd vss low12 tq3b shortb guard_nand2
Xg4 vdd vss okb shortb longb guard_nand2
Xg5 vdd vss longb long guard_inv
Xg6 vdd vss shortb short guard_inv
Xg7 vdd vss guard_en okb pass guard_nand2

* wire loads
Cw2 r1 vss {cwire}
Cw3 r2 vss {cwire}
Cw4 r3 vss {cwire}
Cw5 r4 vss {cwire}
Cw17 okb vss {cwire}
Cw18 shortb vss {cwire}
Cw31 d1 vss {cwire}
Cw32 d2 vss {cwire}
Cw33 d3 vss {cwire}
Cw34 d4 vss {cwire}
Cw37 longb vss {cwire}
Cw38 low12 vss {cwire}
Cw49 tq1b vss {cwire}
Cw50 tq2b vss {cwire}
Cw51 tq3b vss {cwire}
Cw52 tq4b vss {cwire}
.ends dll_guard
