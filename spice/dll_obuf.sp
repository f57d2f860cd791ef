* CML to CMOS output buffer
.subckt dll_obuf vdd vss inp inn out

* coupling capacitors
* The combiner's common mode moves with the corner and the seed, so each side
* is AC-coupled and its inverter sets its own bias.
Ccp inp gp {20f*cspread} $ well above the input inverter's gate, so 97 % of the swing reaches it at ss_hot
Ccn inn gn {20f*cspread} $ as Ccp

* self-biased input inverters
* The feedback resistor holds each input at its inverter's own trip point, and
* with a rail-to-rail swing at xp it sets the mean of xp equal to that point,
* which holds the duty at the first stage whatever the input common mode.
Mp1p xp gp vdd vdd pmos_lvt l=21n nfin=4 $ equal P and N fins trip near mid-supply, and xp swings 0.04 to 0.60 V at 4 GHz at ss_hot
Mn1p xp gp vss vss nmos_lvt l=21n nfin=4 $ as Mp1p
Rfp xp gp {200k*rspread} $ 4 ns with Ccp, a corner near 0.4 GHz once divided by the inverter's gain, and about 5 ns to settle from the combiner's start
Mp1n xn gn vdd vdd pmos_lvt l=21n nfin=4 $ as Mp1p
Mn1n xn gn vss vss nmos_lvt l=21n nfin=4 $ as Mp1p
Rfn xn gn {200k*rspread} $ as Rfp

* second inverters
Mp2p yp xp vdd vdd pmos_lvt l=21n nfin=4 $ the same ratio as the input inverter, so it trips at xp's bias
Mn2p yp xp vss vss nmos_lvt l=21n nfin=4 $ as Mp2p
Mp2n yn xn vdd vdd pmos_lvt l=21n nfin=4 $ as Mp2p
Mn2n yn xn vss vss nmos_lvt l=21n nfin=4 $ as Mp2p

* weak cross-coupled pair
* Each side pulls the other towards its complement, so both switch at the
* mean of their own crossings, near the differential zero crossing.
Mpkp yn yp vdd vdd pmos_lvt l=21n nfin=1 $ a quarter of the second inverters, so it pulls the sides together without latching
Mnkp yn yp vss vss nmos_lvt l=21n nfin=1 $ as Mpkp
Mpkn yp yn vdd vdd pmos_lvt l=21n nfin=1 $ as Mpkp
Mnkn yp yn vss vss nmos_lvt l=21n nfin=1 $ as Mpkp

* third inverters
Mp3p zp yp vdd vdd pmos_lvt l=21n nfin=8 $ fan-out of three into the output stage
Mn3p zp yp vss vss nmos_lvt l=21n nfin=8 $ as Mp3p
Mp3n zn yn vdd vdd pmos_lvt l=21n nfin=8 $ as Mp3p
Mn3n zn yn vss vss nmos_lvt l=21n nfin=8 $ as Mp3p

* output stage and its dummy
Mp4p out zp vdd vdd pmos_lvt l=21n nfin=24 $ drives 20 fF and an INVx4; at 12 fins the slow P edge took 2 % off the duty at ss_hot
Mn4p out zp vss vss nmos_lvt l=21n nfin=24 $ as Mp4p
Mp4n dummy zn vdd vdd pmos_lvt l=21n nfin=24 $ gives zn the load of zp, so both sides of the pair see alike loads
Mn4n dummy zn vss vss nmos_lvt l=21n nfin=24 $ as Mp4n
Cdummy dummy vss {20f*cspread} $ clk_out's 20 fF, so zn sees the Miller load of zp; into its wire load alone the dummy stopped the tt loop deck on the time step

* wire loads
Cw1 gp vss {cwire}
Cw2 gn vss {cwire}
Cw3 xp vss {cwire}
Cw4 xn vss {cwire}
Cw5 yp vss {cwire}
Cw6 yn vss {cwire}
Cw7 zp vss {cwire}
Cw8 zn vss {cwire}
Cw9 dummy vss {cwire}
Cw10 out vss {cwire}
.ends dll_obuf
