* Tap samplers

* inverter, 2 fins
.subckt sample_inv vdd vss a y
Mp y a vdd vdd pmos_lvt l=21n nfin=2
Mn y a vss vss nmos_lvt l=21n nfin=2
.ends sample_inv

* receiver inverter, the same as on t0 and t5
.subckt sample_rx vdd vss a y
Mp y a vdd vdd pmos_lvt l=21n nfin=12 $ as pd_rx, so every tap carries the same load
Mn y a vss vss nmos_lvt l=21n nfin=12 $ as Mp
.ends sample_rx

* TSPC flop, rising edge; qb is dynamic while clk is low, so use it only
* where the clock runs at 200 MHz or faster
.subckt sample_tspc vdd vss clk d q qb
Mp1 x1 d vdd vdd pmos_lvt l=21n nfin=2
Mp2 a clk x1 vdd pmos_lvt l=21n nfin=2
Mn1 a d vss vss nmos_lvt l=21n nfin=1
Mp3 b clk vdd vdd pmos_lvt l=21n nfin=2
Mn2 b a x2 vss nmos_lvt l=21n nfin=2
Mn3 x2 clk vss vss nmos_lvt l=21n nfin=2
Mp4 qb b vdd vdd pmos_lvt l=21n nfin=2
Mn4 qb clk x3 vss nmos_lvt l=21n nfin=2
Mn5 x3 b vss vss nmos_lvt l=21n nfin=2
Xq vdd vss qb q sample_inv
Cw1 x1 vss {cwire}
Cw2 a vss {cwire}
Cw3 b vss {cwire}
Cw4 x2 vss {cwire}
Cw5 x3 vss {cwire}
Cw6 qb vss {cwire}
.ends sample_tspc

.subckt dll_sample vdd vss t1 t2 t3 t4 c0s c0w tq1 tq2 tq3 tq4 tq3b

* tap receivers, alike on every tap
Xr1 vdd vss t1 r1 sample_rx
Xr2 vdd vss t2 r2 sample_rx
Xr3 vdd vss t3 r3 sample_rx
Xr4 vdd vss t4 r4 sample_rx
Xd1 vdd vss r1 d1 sample_inv
Xd2 vdd vss r2 d2 sample_inv
Xd3 vdd vss r3 d3 sample_inv
Xd4 vdd vss r4 d4 sample_inv

* tap samples on t0
Xq1 vdd vss c0s d1 tq1 tq1b sample_tspc
Xq2 vdd vss c0s d2 tq2 tq2b sample_tspc
Xq3 vdd vss c0s d3 tq3 tq3b sample_tspc
Xq4 vdd vss c0w d4 tq4 tq4b sample_tspc

* dummy loads in place of the fan-out of r0 and r5 (72 fins of gate), so
* every receiver switches alike and none drives a bare node
Cr1 r1 vss {4f*cspread}
Cr2 r2 vss {4f*cspread}
Cr3 r3 vss {4f*cspread}
Cr4 r4 vss {4f*cspread}

* wire loads
Cw2 r1 vss {cwire}
Cw3 r2 vss {cwire}
Cw4 r3 vss {cwire}
Cw5 r4 vss {cwire}
Cw31 d1 vss {cwire}
Cw32 d2 vss {cwire}
Cw33 d3 vss {cwire}
Cw34 d4 vss {cwire}
Cw49 tq1b vss {cwire}
Cw50 tq2b vss {cwire}
Cw52 tq4b vss {cwire}
.ends dll_sample
