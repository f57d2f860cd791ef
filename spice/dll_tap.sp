* Tap buffer, true and complement
.subckt dll_tap vdd vss in out outb

* input inverter
Mp1 a in vdd vdd pmos_lvt l=21n nfin=384 $ the slow line edge turns its threshold into delay and moves the two edges apart, so 384 fins (1.3 mV), six times the former 64 with the stage's current
Mn1 a in vss vss nmos_lvt l=21n nfin=384 $ as Mp1

* true output, two inversions
Mp2 out a vdd vdd pmos_lvt l=21n nfin=12 $ drives a 48-fin combiner gate at the edge rate that 6 fins gave an 8-fin one
Mn2 out a vss vss nmos_lvt l=21n nfin=12 $ as Mp2

* complement output, three inversions
Mp3 b a vdd vdd pmos_lvt l=21n nfin=4 $ twice the former 2 fins, for twice the load of Mp4 and Mn4
Mn3 b a vss vss nmos_lvt l=21n nfin=4 $ as Mp3
Mp4 outb b vdd vdd pmos_lvt l=21n nfin=12 $ as Mp2
Mn4 outb b vss vss nmos_lvt l=21n nfin=12 $ as Mp2

* weak cross-coupled pair pulls the two outputs into line
Mp5 outb out vdd vdd pmos_lvt l=21n nfin=2 $ twice the former 1 fin, to keep its share of the larger outputs
Mn5 outb out vss vss nmos_lvt l=21n nfin=2 $ as Mp5
Mp6 out outb vdd vdd pmos_lvt l=21n nfin=2 $ as Mp5
Mn6 out outb vss vss nmos_lvt l=21n nfin=2 $ as Mp5

* wire loads
Cw1 a vss {cwire}
Cw2 b vss {cwire}
Cw3 out vss {cwire}
Cw4 outb vss {cwire}
.ends dll_tap
