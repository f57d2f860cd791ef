* Starved delay stage
.subckt dll_stage vdd vss in out vbn vbp b0 b1 b2 b3 b4

* first inverter
* starving devices are two stacked 16-fin devices: double length for flicker
* noise and 32 fins of area for threshold matching
Mpa1 pa1 vbp vdd vdd pmos_lvt l=21n nfin=16
Mpa2 pa2 vbp pa1 vdd pmos_lvt l=21n nfin=16
* switches 4 fins, small next to the starving stack
Mpa3 mid in pa2 vdd pmos_lvt l=21n nfin=4
Mna3 mid in na2 vss nmos_lvt l=21n nfin=4
Mna2 na2 vbn na1 vss nmos_lvt l=21n nfin=16
Mna1 na1 vbn vss vss nmos_lvt l=21n nfin=16
Xbanka vdd vss mid b0 b1 b2 b3 b4 dll_bank

* second inverter
Mpb1 pb1 vbp vdd vdd pmos_lvt l=21n nfin=16
Mpb2 pb2 vbp pb1 vdd pmos_lvt l=21n nfin=16
Mpb3 out mid pb2 vdd pmos_lvt l=21n nfin=4
Mnb3 out mid nb2 vss nmos_lvt l=21n nfin=4
Mnb2 nb2 vbn nb1 vss nmos_lvt l=21n nfin=16
Mnb1 nb1 vbn vss vss nmos_lvt l=21n nfin=16
Xbankb vdd vss out b0 b1 b2 b3 b4 dll_bank

* wire loads
Cw1 pa1 vss {cwire}
Cw2 pa2 vss {cwire}
Cw3 na2 vss {cwire}
Cw4 na1 vss {cwire}
Cw5 mid vss {cwire}
Cw6 pb1 vss {cwire}
Cw7 pb2 vss {cwire}
Cw8 nb2 vss {cwire}
Cw9 nb1 vss {cwire}
Cw10 out vss {cwire}
.ends dll_stage

* Binary capacitor bank
.subckt dll_bank vdd vss node b0 b1 b2 b3 b4
.param cunit=0.7f
* fixed part sets the first step: 15 units keeps band 0 to 1 under 7 %
Cfix node vss {15*cunit*cspread}
* switch fins scale with the weight so every bit has the same RC
Ms0 c0 b0 node vss nmos_lvt l=21n nfin=1
C0 c0 vss {1*cunit*cspread}
Ms1 c1 b1 node vss nmos_lvt l=21n nfin=2
C1 c1 vss {2*cunit*cspread}
Ms2 c2 b2 node vss nmos_lvt l=21n nfin=4
C2 c2 vss {4*cunit*cspread}
Ms3 c3 b3 node vss nmos_lvt l=21n nfin=8
C3 c3 vss {8*cunit*cspread}
Ms4 c4 b4 node vss nmos_lvt l=21n nfin=16
C4 c4 vss {16*cunit*cspread}
.ends dll_bank
