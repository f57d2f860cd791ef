* Starved delay stage
.subckt dll_stage vdd vss in out vbn vbp b0 b1 b2 b3 b4

* first inverter
Mpa1 pa1 vbp vdd vdd pmos_lvt l=21n nfin=384 $ six times the former 64 fins at six times the current, which keeps the current density and the lock point; four in series act as one device of 1536 fins (0.6 mV) at four times the length
Mpa2 pa2 vbp pa1 vdd pmos_lvt l=21n nfin=384 $ second of the stack
Mpa3 pa3 vbp pa2 vdd pmos_lvt l=21n nfin=384 $ third of the stack
Mpa4 pa4 vbp pa3 vdd pmos_lvt l=21n nfin=384 $ fourth of the stack
Mpa5 mid in pa4 vdd pmos_lvt l=21n nfin=768 $ switch, 768 fins (0.9 mV) because the slow edge at in turns its offset into delay; six times the former 128 with the stacks
Mna5 mid in na4 vss nmos_lvt l=21n nfin=768 $ switch, as Mpa5
Mna4 na4 vbn na3 vss nmos_lvt l=21n nfin=384 $ fourth of the stack, as Mpa4
Mna3 na3 vbn na2 vss nmos_lvt l=21n nfin=384 $ third of the stack
Mna2 na2 vbn na1 vss nmos_lvt l=21n nfin=384 $ second of the stack
Mna1 na1 vbn vss vss nmos_lvt l=21n nfin=384 $ as Mpa1, mirrored from the bias block's N diode
Xbanka vdd vss mid b0 b1 b2 b3 b4 dll_bank

* second inverter, a copy of the first
Mpb1 pb1 vbp vdd vdd pmos_lvt l=21n nfin=384 $ as Mpa1
Mpb2 pb2 vbp pb1 vdd pmos_lvt l=21n nfin=384 $ as Mpa2
Mpb3 pb3 vbp pb2 vdd pmos_lvt l=21n nfin=384 $ as Mpa3
Mpb4 pb4 vbp pb3 vdd pmos_lvt l=21n nfin=384 $ as Mpa4
Mpb5 out mid pb4 vdd pmos_lvt l=21n nfin=768 $ as Mpa5
Mnb5 out mid nb4 vss nmos_lvt l=21n nfin=768 $ as Mna5
Mnb4 nb4 vbn nb3 vss nmos_lvt l=21n nfin=384 $ as Mna4
Mnb3 nb3 vbn nb2 vss nmos_lvt l=21n nfin=384 $ as Mna3
Mnb2 nb2 vbn nb1 vss nmos_lvt l=21n nfin=384 $ as Mna2
Mnb1 nb1 vbn vss vss nmos_lvt l=21n nfin=384 $ as Mna1
Xbankb vdd vss out b0 b1 b2 b3 b4 dll_bank

* wire loads
Cw1 pa1 vss {cwire}
Cw2 pa2 vss {cwire}
Cw3 pa3 vss {cwire}
Cw4 pa4 vss {cwire}
Cw5 na4 vss {cwire}
Cw6 na3 vss {cwire}
Cw7 na2 vss {cwire}
Cw8 na1 vss {cwire}
Cw9 mid vss {cwire}
Cw10 pb1 vss {cwire}
Cw11 pb2 vss {cwire}
Cw12 pb3 vss {cwire}
Cw13 pb4 vss {cwire}
Cw14 nb4 vss {cwire}
Cw15 nb3 vss {cwire}
Cw16 nb2 vss {cwire}
Cw17 nb1 vss {cwire}
Cw18 out vss {cwire}
.ends dll_stage

* Binary capacitor bank
* Each bit switches the far plate of its capacitor rather than the node. A
* pass NMOS from the node stops conducting at vdd - Vth and the capacitor
* then creeps up by subthreshold current, so a falling edge saw a load set by
* how long the node had been high. A set bit grounds the far plate and loads
* both edges over the whole swing. A clear bit's far plate is tied to the
* node by a PMOS that conducts near the top of the swing, so the plate never
* starts an edge from a stale voltage.
* A clear bit still loads the node with its keeper and wire (about 0.2 fF
* before the scaling)
* through its capacitor whatever its weight, so every capacitor carries
* cplate on top of its weight to keep the steps even.
.subckt dll_bank vdd vss node b0 b1 b2 b3 b4
* The switch and tap gates load every stage node, so no fixed capacitance
* is left in the bank, and cunit grows with the node to keep the bank's span
* (band 31 about 3.7 times the delay of band 0 at ss_hot). The line was
* scaled by six for matching, so cunit, cplate, the bank switches and the
* keepers are six times their former 1.8 fF, 0.2 fF, 3 fins a unit and 1 fin.
.param cunit=10.8f cplate=1.2f
C0 node c0 {(1*cunit+cplate)*cspread}
Ms0 c0 b0 vss vss nmos_lvt l=21n nfin=18 $ 18 fins a unit of weight, so every bit has the same RC at the larger cunit
Mk0 c0 b0 node vdd pmos_lvt l=21n nfin=6 $ it only makes up leakage, six times the least size to keep the plate's RC at six times cunit
C1 node c1 {(2*cunit+cplate)*cspread}
Ms1 c1 b1 vss vss nmos_lvt l=21n nfin=36 $ weight 2
Mk1 c1 b1 node vdd pmos_lvt l=21n nfin=6 $ as Mk0
C2 node c2 {(4*cunit+cplate)*cspread}
Ms2 c2 b2 vss vss nmos_lvt l=21n nfin=72 $ weight 4
Mk2 c2 b2 node vdd pmos_lvt l=21n nfin=6 $ as Mk0
C3 node c3 {(8*cunit+cplate)*cspread}
Ms3 c3 b3 vss vss nmos_lvt l=21n nfin=144 $ weight 8
Mk3 c3 b3 node vdd pmos_lvt l=21n nfin=6 $ as Mk0
C4 node c4 {(16*cunit+cplate)*cspread}
Ms4 c4 b4 vss vss nmos_lvt l=21n nfin=288 $ weight 16
Mk4 c4 b4 node vdd pmos_lvt l=21n nfin=6 $ as Mk0

* wire loads
Cw0 c0 vss {cwire}
Cw1 c1 vss {cwire}
Cw2 c2 vss {cwire}
Cw3 c3 vss {cwire}
Cw4 c4 vss {cwire}
.ends dll_bank
