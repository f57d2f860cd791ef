* CML to CMOS output buffer
.subckt dll_obuf vdd vss inp inn out

* self-biased complementary amplifier
* the replica half sets both tails, so the common mode needs no bias
* P side three times the N side centres the output on the inverter
* threshold, because the input common mode sits high (about 0.49 V)
Mpt ptail nb vdd vdd pmos_lvt l=21n nfin=24
Mp1 nb inn ptail vdd pmos_lvt l=21n nfin=12
Mn1 nb inn ntail vss nmos_lvt l=21n nfin=4
Mp2 amp inp ptail vdd pmos_lvt l=21n nfin=12
Mn2 amp inp ntail vss nmos_lvt l=21n nfin=4
Mnt ntail nb vss vss nmos_lvt l=21n nfin=8

* inverters to rail-to-rail
Mpi1 o1 amp vdd vdd pmos_lvt l=21n nfin=2
Mni1 o1 amp vss vss nmos_lvt l=21n nfin=2
Mpi2 o2 o1 vdd vdd pmos_lvt l=21n nfin=4
Mni2 o2 o1 vss vss nmos_lvt l=21n nfin=4
* last stage drives 20 fF and a kit INVx4
Mpi3 out o2 vdd vdd pmos_lvt l=21n nfin=12
Mni3 out o2 vss vss nmos_lvt l=21n nfin=12

* wire loads
Cw1 ptail vss {cwire}
Cw2 ntail vss {cwire}
Cw3 nb vss {cwire}
Cw4 amp vss {cwire}
Cw5 o1 vss {cwire}
Cw6 o2 vss {cwire}
Cw7 out vss {cwire}
.ends dll_obuf
