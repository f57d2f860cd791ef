* Starved delay stage
.subckt dll_stage vdd vss in out vbn vbp b0 b1 b2 b3 b4

* first inverter
Mpa1 pa1 vbp vdd vdd pmos_lvt l=21n nfin=128 $ eight in series act as one device of 1024 fins at eight times the length, for a starve current that matches within 0.3 % of td
Mpa2 pa2 vbp pa1 vdd pmos_lvt l=21n nfin=128 $ as Mpa1
Mpa3 pa3 vbp pa2 vdd pmos_lvt l=21n nfin=128 $ as Mpa1
Mpa4 pa4 vbp pa3 vdd pmos_lvt l=21n nfin=128 $ as Mpa1
Mpa5 pa5 vbp pa4 vdd pmos_lvt l=21n nfin=128 $ as Mpa1
Mpa6 pa6 vbp pa5 vdd pmos_lvt l=21n nfin=128 $ as Mpa1
Mpa7 pa7 vbp pa6 vdd pmos_lvt l=21n nfin=128 $ as Mpa1
Mpa8 pa8 vbp pa7 vdd pmos_lvt l=21n nfin=128 $ as Mpa1
Mpa9 mid in pa8 vdd pmos_lvt l=21n nfin=128 $ switch, 128 fins hold its threshold to 2.2 mV, which the slow edge at in turns into 0.3 % of td
Mna9 mid in na8 vss nmos_lvt l=21n nfin=128 $ switch, as Mpa9
Mna8 na8 vbn na7 vss nmos_lvt l=21n nfin=128 $ as Mna1
Mna7 na7 vbn na6 vss nmos_lvt l=21n nfin=128 $ as Mna1
Mna6 na6 vbn na5 vss nmos_lvt l=21n nfin=128 $ as Mna1
Mna5 na5 vbn na4 vss nmos_lvt l=21n nfin=128 $ as Mna1
Mna4 na4 vbn na3 vss nmos_lvt l=21n nfin=128 $ as Mna1
Mna3 na3 vbn na2 vss nmos_lvt l=21n nfin=128 $ as Mna1
Mna2 na2 vbn na1 vss nmos_lvt l=21n nfin=128 $ as Mna1
Mna1 na1 vbn vss vss nmos_lvt l=21n nfin=128 $ as Mpa1, the bias mirror's own stack
Xbanka vdd vss mid b0 b1 b2 b3 b4 dll_bank

* second inverter, a copy of the first
Mpb1 pb1 vbp vdd vdd pmos_lvt l=21n nfin=128 $ as Mpa1
Mpb2 pb2 vbp pb1 vdd pmos_lvt l=21n nfin=128 $ as Mpa2
Mpb3 pb3 vbp pb2 vdd pmos_lvt l=21n nfin=128 $ as Mpa3
Mpb4 pb4 vbp pb3 vdd pmos_lvt l=21n nfin=128 $ as Mpa4
Mpb5 pb5 vbp pb4 vdd pmos_lvt l=21n nfin=128 $ as Mpa5
Mpb6 pb6 vbp pb5 vdd pmos_lvt l=21n nfin=128 $ as Mpa6
Mpb7 pb7 vbp pb6 vdd pmos_lvt l=21n nfin=128 $ as Mpa7
Mpb8 pb8 vbp pb7 vdd pmos_lvt l=21n nfin=128 $ as Mpa8
Mpb9 out mid pb8 vdd pmos_lvt l=21n nfin=128 $ as Mpa9
Mnb9 out mid nb8 vss nmos_lvt l=21n nfin=128 $ as Mna9
Mnb8 nb8 vbn nb7 vss nmos_lvt l=21n nfin=128 $ as Mna8
Mnb7 nb7 vbn nb6 vss nmos_lvt l=21n nfin=128 $ as Mna7
Mnb6 nb6 vbn nb5 vss nmos_lvt l=21n nfin=128 $ as Mna6
Mnb5 nb5 vbn nb4 vss nmos_lvt l=21n nfin=128 $ as Mna5
Mnb4 nb4 vbn nb3 vss nmos_lvt l=21n nfin=128 $ as Mna4
Mnb3 nb3 vbn nb2 vss nmos_lvt l=21n nfin=128 $ as Mna3
Mnb2 nb2 vbn nb1 vss nmos_lvt l=21n nfin=128 $ as Mna2
Mnb1 nb1 vbn vss vss nmos_lvt l=21n nfin=128 $ as Mna1
Xbankb vdd vss out b0 b1 b2 b3 b4 dll_bank

* wire loads
Cw1 pa1 vss {cwire}
Cw2 pa2 vss {cwire}
Cw3 pa3 vss {cwire}
Cw4 pa4 vss {cwire}
Cw5 pa5 vss {cwire}
Cw6 pa6 vss {cwire}
Cw7 pa7 vss {cwire}
Cw8 pa8 vss {cwire}
Cw9 na1 vss {cwire}
Cw10 na2 vss {cwire}
Cw11 na3 vss {cwire}
Cw12 na4 vss {cwire}
Cw13 na5 vss {cwire}
Cw14 na6 vss {cwire}
Cw15 na7 vss {cwire}
Cw16 na8 vss {cwire}
Cw17 mid vss {cwire}
Cw18 pb1 vss {cwire}
Cw19 pb2 vss {cwire}
Cw20 pb3 vss {cwire}
Cw21 pb4 vss {cwire}
Cw22 pb5 vss {cwire}
Cw23 pb6 vss {cwire}
Cw24 pb7 vss {cwire}
Cw25 pb8 vss {cwire}
Cw26 nb1 vss {cwire}
Cw27 nb2 vss {cwire}
Cw28 nb3 vss {cwire}
Cw29 nb4 vss {cwire}
Cw30 nb5 vss {cwire}
Cw31 nb6 vss {cwire}
Cw32 nb7 vss {cwire}
Cw33 nb8 vss {cwire}
Cw34 out vss {cwire}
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
* The switch and tap gates now load every stage node with about 30 fF, so
* no fixed capacitance is left in the bank, and cunit grows with the node
* to keep the bank's span (about 2.6 times band 0 at band 31).
.param cunit=1.8f cplate=0.2f
C0 node c0 {(1*cunit+cplate)*cspread}
Ms0 c0 b0 vss vss nmos_lvt l=21n nfin=3 $ three fins a unit of weight, so every bit has the same RC at the larger cunit
Mk0 c0 b0 node vdd pmos_lvt l=21n nfin=1 $ least size, it only makes up leakage
C1 node c1 {(2*cunit+cplate)*cspread}
Ms1 c1 b1 vss vss nmos_lvt l=21n nfin=6 $ weight 2
Mk1 c1 b1 node vdd pmos_lvt l=21n nfin=1 $ least size
C2 node c2 {(4*cunit+cplate)*cspread}
Ms2 c2 b2 vss vss nmos_lvt l=21n nfin=12 $ weight 4
Mk2 c2 b2 node vdd pmos_lvt l=21n nfin=1 $ least size
C3 node c3 {(8*cunit+cplate)*cspread}
Ms3 c3 b3 vss vss nmos_lvt l=21n nfin=24 $ weight 8
Mk3 c3 b3 node vdd pmos_lvt l=21n nfin=1 $ least size
C4 node c4 {(16*cunit+cplate)*cspread}
Ms4 c4 b4 vss vss nmos_lvt l=21n nfin=48 $ weight 16
Mk4 c4 b4 node vdd pmos_lvt l=21n nfin=1 $ least size

* wire loads
Cw0 c0 vss {cwire}
Cw1 c1 vss {cwire}
Cw2 c2 vss {cwire}
Cw3 c3 vss {cwire}
Cw4 c4 vss {cwire}
.ends dll_bank
