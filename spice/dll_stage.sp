* Starved delay stage
.subckt dll_stage vdd vss in out vbn vbp b0 b1 b2 b3 b4

* first inverter
Mpa1 pa1 vbp vdd vdd pmos_lvt l=21n nfin=16 $ stacked like the bias diode, double length for flicker noise and 32 fins for matching
Mpa2 pa2 vbp pa1 vdd pmos_lvt l=21n nfin=16 $ second half of the stack
Mpa3 mid in pa2 vdd pmos_lvt l=21n nfin=4 $ switch, small next to the starving stack
Mna3 mid in na2 vss nmos_lvt l=21n nfin=4 $ switch, small next to the starving stack
Mna2 na2 vbn na1 vss nmos_lvt l=21n nfin=16 $ stacked like the bias mirror, double length for flicker noise and 32 fins for matching
Mna1 na1 vbn vss vss nmos_lvt l=21n nfin=16 $ second half of the stack
Xbanka vdd vss mid b0 b1 b2 b3 b4 dll_bank

* second inverter, a copy of the first
Mpb1 pb1 vbp vdd vdd pmos_lvt l=21n nfin=16 $ as Mpa1
Mpb2 pb2 vbp pb1 vdd pmos_lvt l=21n nfin=16 $ as Mpa2
Mpb3 out mid pb2 vdd pmos_lvt l=21n nfin=4 $ as Mpa3
Mnb3 out mid nb2 vss nmos_lvt l=21n nfin=4 $ as Mna3
Mnb2 nb2 vbn nb1 vss nmos_lvt l=21n nfin=16 $ as Mna2
Mnb1 nb1 vbn vss vss nmos_lvt l=21n nfin=16 $ as Mna1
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
* Each bit switches the far plate of its capacitor rather than the node. A
* pass NMOS from the node stops conducting at vdd - Vth and the capacitor
* then creeps up by subthreshold current, so a falling edge saw a load set by
* how long the node had been high. A set bit grounds the far plate and loads
* both edges over the whole swing. A clear bit's far plate is tied to the
* node by a PMOS that conducts near the top of the swing, so the plate never
* starts an edge from a stale voltage.
* A clear bit still loads the node with about 0.2 fF of keeper and wire
* through its capacitor whatever its weight, so every capacitor carries
* cplate on top of its weight to keep the steps even.
.subckt dll_bank vdd vss node b0 b1 b2 b3 b4
* cunit keeps the first step near 6.5 % of band 0
.param cunit=0.6f cplate=0.2f
Cfix node vss {7.5f*cspread} $ sets band 0 to 213 ps at ss_hot and the window top (4.7 GHz), so doubled wires still reach 4.0 GHz
C0 node c0 {(1*cunit+cplate)*cspread}
Ms0 c0 b0 vss vss nmos_lvt l=21n nfin=1 $ fins follow the weight, so every bit has the same RC
Mk0 c0 b0 node vdd pmos_lvt l=21n nfin=1 $ least size, it only makes up leakage
C1 node c1 {(2*cunit+cplate)*cspread}
Ms1 c1 b1 vss vss nmos_lvt l=21n nfin=2 $ weight 2
Mk1 c1 b1 node vdd pmos_lvt l=21n nfin=1 $ least size
C2 node c2 {(4*cunit+cplate)*cspread}
Ms2 c2 b2 vss vss nmos_lvt l=21n nfin=4 $ weight 4
Mk2 c2 b2 node vdd pmos_lvt l=21n nfin=1 $ least size
C3 node c3 {(8*cunit+cplate)*cspread}
Ms3 c3 b3 vss vss nmos_lvt l=21n nfin=8 $ weight 8
Mk3 c3 b3 node vdd pmos_lvt l=21n nfin=1 $ least size
C4 node c4 {(16*cunit+cplate)*cspread}
Ms4 c4 b4 vss vss nmos_lvt l=21n nfin=16 $ weight 16
Mk4 c4 b4 node vdd pmos_lvt l=21n nfin=1 $ least size

* wire loads
Cw0 c0 vss {cwire}
Cw1 c1 vss {cwire}
Cw2 c2 vss {cwire}
Cw3 c3 vss {cwire}
Cw4 c4 vss {cwire}
.ends dll_bank
