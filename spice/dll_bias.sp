* Loop filter and starve bias
.subckt dll_bias vdd vss vctrl preset vbn vbp vbcp

* loop capacitor
* The delay gain grows with the band's capacitance, so the error removed a
* cycle is about 4.6 times larger at ff_cold (band 21) than at ss_hot (band 0).
* 0.22 pF holds it at 0.31 to 0.35 at ff_cold, under the 0.39 of the 64 MHz limit.
Cloop vctrl vss {0.22p*cspread}

* preset to mid-supply
Rtop vdd vmid {50k*rspread}
Rbot vmid vss {50k*rspread}
Mpi presetb preset vdd vdd pmos_lvt l=21n nfin=2
Mni presetb preset vss vss nmos_lvt l=21n nfin=2
* transmission gate 4 fins: settles 0.5 pF within a few ns
Mnt vctrl preset vmid vss nmos_lvt l=21n nfin=4
Mpt vctrl presetb vmid vdd pmos_lvt l=21n nfin=4

* V-I converter, I = (vctrl - Vgs) / R
* 8 fins keeps Vgs low so the window reaches down to 0.15 V
Mvi vbp vctrl vs vss nmos_lvt l=21n nfin=8
Rvi vs vss {2k*rspread}

* supply compensation
* Rcomp draws (vdd - Vsg) / Rcomp through the diode, so the starve current
* rises with the supply and the stage delay holds still
Rcomp vbp vss {10k*rspread}

* P diode, a copy of the starving stack of every inverter
Mpd1 pd1 vbp vdd vdd pmos_lvt l=21n nfin=16
Mpd2 vbp vbp pd1 vdd pmos_lvt l=21n nfin=16

* N side, mirrored 1:1 into a copy of the N starving stack
Mpm1 pm1 vbp vdd vdd pmos_lvt l=21n nfin=16
Mpm2 vbn vbp pm1 vdd pmos_lvt l=21n nfin=16
Mnd2 vbn vbn nd1 vss nmos_lvt l=21n nfin=16
Mnd1 nd1 vbn vss vss nmos_lvt l=21n nfin=16

* pump current, a quarter of the starve current
Mpc1 pc1 vbp vdd vdd pmos_lvt l=21n nfin=4
Mpc2 vbcp vbp pc1 vdd pmos_lvt l=21n nfin=4
Mnc2 vbcp vbcp nc1 vss nmos_lvt l=21n nfin=8
Mnc1 nc1 vbcp vss vss nmos_lvt l=21n nfin=8

* wire loads
Cw1 vmid vss {cwire}
Cw2 presetb vss {cwire}
Cw3 vs vss {cwire}
Cw4 pd1 vss {cwire}
Cw5 pm1 vss {cwire}
Cw6 nd1 vss {cwire}
Cw7 pc1 vss {cwire}
Cw8 nc1 vss {cwire}
Cw9 vbp vss {cwire}
Cw10 vbn vss {cwire}
Cw11 vbcp vss {cwire}
.ends dll_bias
