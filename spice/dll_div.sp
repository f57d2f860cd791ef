* Reference divider by 32

* inverter, 2 fins
.subckt div_inv vdd vss a y
Mp y a vdd vdd pmos_lvt l=21n nfin=2
Mn y a vss vss nmos_lvt l=21n nfin=2
.ends div_inv

* output driver, 4 fins for the pump switch gates
.subckt div_drv vdd vss a y
Mp y a vdd vdd pmos_lvt l=21n nfin=4
Mn y a vss vss nmos_lvt l=21n nfin=4
.ends div_drv

.subckt div_nand2 vdd vss a b y
Mpa y a vdd vdd pmos_lvt l=21n nfin=2
Mpb y b vdd vdd pmos_lvt l=21n nfin=2
Mna y a x vss nmos_lvt l=21n nfin=2
Mnb x b vss vss nmos_lvt l=21n nfin=2
Cw x vss {cwire}
.ends div_nand2

* TSPC flop, rising edge; qb is dynamic while clk is low, so use it only
* where the clock runs at 200 MHz or faster
.subckt div_tspc vdd vss clk d q qb
Mp1 x1 d vdd vdd pmos_lvt l=21n nfin=2
Mp2 a clk x1 vdd pmos_lvt l=21n nfin=2
Mn1 a d vss vss nmos_lvt l=21n nfin=1
Mp3 b clk vdd vdd pmos_lvt l=21n nfin=2
Mn2 b a x2 vss nmos_lvt l=21n nfin=2
Mn3 x2 clk vss vss nmos_lvt l=21n nfin=2
Mp4 qb b vdd vdd pmos_lvt l=21n nfin=2
Mn4 qb clk x3 vss nmos_lvt l=21n nfin=2
Mn5 x3 b vss vss nmos_lvt l=21n nfin=2
Xq vdd vss qb q div_inv
Cw1 x1 vss {cwire}
Cw2 a vss {cwire}
Cw3 b vss {cwire}
Cw4 x2 vss {cwire}
Cw5 x3 vss {cwire}
Cw6 qb vss {cwire}
.ends div_tspc

* static master-slave flop, rising edge, active-low reset
* keepers are 1-fin, so the 2-fin transmission gates overwrite them
.subckt div_dffr vdd vss clk d rn q qn
Xck vdd vss clk clkb div_inv
Mm1 m clkb d vss nmos_lvt l=21n nfin=2
Mm2 m clk d vdd pmos_lvt l=21n nfin=2
Xm vdd vss m rn mb div_nand2
Mmf1 mf mb vdd vdd pmos_lvt l=21n nfin=1
Mmf2 mf mb vss vss nmos_lvt l=21n nfin=1
Mm3 m clk mf vss nmos_lvt l=21n nfin=1
Mm4 m clkb mf vdd pmos_lvt l=21n nfin=1
Ms1 s clk mb vss nmos_lvt l=21n nfin=2
Ms2 s clkb mb vdd pmos_lvt l=21n nfin=2
Xs vdd vss s sb div_inv
Xqn vdd vss sb rn qn div_nand2
Ms3 s clkb qn vss nmos_lvt l=21n nfin=1
Ms4 s clk qn vdd pmos_lvt l=21n nfin=1
Xq vdd vss qn q div_inv
Cw1 clkb vss {cwire}
Cw2 m vss {cwire}
Cw3 mb vss {cwire}
Cw4 mf vss {cwire}
Cw5 s vss {cwire}
Cw6 sb vss {cwire}
.ends div_dffr

* ripple; the last two stages toggle slowly and are static
.subckt dll_div vdd vss clk refdiv
Xv0 vdd vss clk v0b v0 v0b div_tspc
Xv1 vdd vss v0 v1b v1 v1b div_tspc
Xv2 vdd vss v1 v2b v2 v2b div_tspc
Xv3 vdd vss v2 v3n vdd v3 v3n div_dffr
Xv4 vdd vss v3 v4n vdd v4 v4n div_dffr
Xvo vdd vss v4n refdiv div_drv

* wire loads
Cw22 v0 vss {cwire}
Cw23 v4 vss {cwire}
Cw54 v0b vss {cwire}
Cw55 v1 vss {cwire}
Cw56 v1b vss {cwire}
Cw57 v2 vss {cwire}
Cw58 v2b vss {cwire}
Cw59 v3 vss {cwire}
Cw60 v3n vss {cwire}
Cw61 v4n vss {cwire}
.ends dll_div
