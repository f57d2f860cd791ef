* Tap buffer, true and complement
.subckt dll_tap vdd vss in out outb

* input inverter small, it loads the line node
Mp1 a in vdd vdd pmos_lvt l=21n nfin=2
Mn1 a in vss vss nmos_lvt l=21n nfin=2

* true output, two inversions
Mp2 out a vdd vdd pmos_lvt l=21n nfin=6
Mn2 out a vss vss nmos_lvt l=21n nfin=6

* complement output, three inversions
Mp3 b a vdd vdd pmos_lvt l=21n nfin=2
Mn3 b a vss vss nmos_lvt l=21n nfin=2
Mp4 outb b vdd vdd pmos_lvt l=21n nfin=6
Mn4 outb b vss vss nmos_lvt l=21n nfin=6

* weak cross-coupled pair pulls the two outputs into line
Mp5 outb out vdd vdd pmos_lvt l=21n nfin=1
Mn5 outb out vss vss nmos_lvt l=21n nfin=1
Mp6 out outb vdd vdd pmos_lvt l=21n nfin=1
Mn6 out outb vss vss nmos_lvt l=21n nfin=1

* wire loads
Cw1 a vss {cwire}
Cw2 b vss {cwire}
Cw3 out vss {cwire}
Cw4 outb vss {cwire}
.ends dll_tap
