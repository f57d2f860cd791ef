* Loop filter and starve bias
.subckt dll_bias vdd vss vctrl preset vbn vbp vbcp pc0 pc1 pc2 pc3

* loop capacitor
* With the pump mirror below, 0.22 pF gives an error removed a cycle of 0.13
* to 0.15 at ss_hot (band 0, 20.1 MHz) and 0.31 to 0.37 at ff_cold (band 5,
* 60.6 MHz) in the loop bench, under the 0.39 of the 64 MHz limit.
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
* The line is six times its former size for matching, and the diodes run
* at 4.5 times a stage's starve current rather than three for the vbn pole,
* so the converter carries nine times the current of the 36-fin, 440 Ohm one
* at the same density, and vbp against vctrl does not move.
Mvi vbp vctrl vs vss nmos_lvt l=21n nfin=324 $ nine times 36 fins, the same Vgs so the window still reaches down to 0.15 V
Rvi vs vss {48.9*rspread} $ 440 Ohm over nine

* supply compensation
* Rcomp draws (vdd - Vsg) / Rcomp through the diode, so the starve current
* rises with the supply and the stage delay holds still
Rcomp vbp vss {244*rspread} $ 2.2 kOhm over nine, the same share of the diode current

* bias-line decoupling
* Each switching edge kicks vbn and vbp by up to 11 mV through the starving
* stacks' gates, and the line's seven stages meet that ripple at alternate
* phases, so their delays alternated by 6 ps at ss_hot. The capacitors hold
* the kick to about 4 mV. They are six times the former 0.4 pF, as the
* stacks' gates are, and the diodes' larger current keeps the poles above
* 300 MHz.
Cbn vbn vss {2.4p*cspread}
Cbp vbp vdd {2.4p*cspread}

* P diode, the starving stack of an inverter at 4.5 times its width
* The diode's own conductance sets the pole of the bias line, which carries
* the gates of 14 starving stacks (about 21500 fins) and 2.4 pF. At three
* times a stage's current the vbn pole stayed at 261 MHz (ss_hot), so the
* diodes run at 4.5 times.
Mpd1 pd1 vbp vdd vdd pmos_lvt l=21n nfin=1728 $ 4.5 times the 384 fins of a stage's stack device
Mpd2 pd2 vbp pd1 vdd pmos_lvt l=21n nfin=1728 $ as Mpd1, four in series like the stage
Mpd3 pd3 vbp pd2 vdd pmos_lvt l=21n nfin=1728 $ as Mpd1
Mpd4 vbp vbp pd3 vdd pmos_lvt l=21n nfin=1728 $ as Mpd1

* N side, mirrored 1:1 into the N starving stack
* The output node carries the tap input and the middle node does not, so
* the rising and falling stage delays are equal only when the N and P
* transitions take the same time, which the N diode's width sets.
Mpm1 pm1 vbp vdd vdd pmos_lvt l=21n nfin=1728 $ as Mpd1
Mpm2 pm2 vbp pm1 vdd pmos_lvt l=21n nfin=1728 $ as Mpd1
Mpm3 pm3 vbp pm2 vdd pmos_lvt l=21n nfin=1728 $ as Mpd1
Mpm4 vbn vbp pm3 vdd pmos_lvt l=21n nfin=1728 $ as Mpd1
Mnd4 vbn vbn nd3 vss nmos_lvt l=21n nfin=1584 $ 11/12 of the P diode's 1728 fins give the N stacks 9 % more current, which puts the rising and falling stage delays within 1 ps of each other at tt and ss_hot (2 ps apart at ff_cold)
Mnd3 nd3 vbn nd2 vss nmos_lvt l=21n nfin=1584 $ as Mnd4
Mnd2 nd2 vbn nd1 vss nmos_lvt l=21n nfin=1584 $ as Mnd4
Mnd1 nd1 vbn vss vss nmos_lvt l=21n nfin=1584 $ as Mnd4

* pump current
* The mirror takes 4 + code fins against the diode's 1728, and the diode
* runs at the current density of its former 192 fins. Code 4 gives the
* former 8 fins, and the logic sets the code from the band, because the
* line's delay gain and so the loop gain rise with the bank capacitance.
* Every leg is a 4-high stack like the diode with a series switch of its own
* width, so the legs keep their ratio and the fixed leg drops what they drop.
Mpc1 pc1s vbp vdd vdd pmos_lvt l=21n nfin=4 $ fixed 4 fins, the smallest current at code 0
Mpc2 pc2s vbp pc1s vdd pmos_lvt l=21n nfin=4 $ as Mpc1
Mpc3 pc3s vbp pc2s vdd pmos_lvt l=21n nfin=4 $ as Mpc1
Mpc4 pc4s vbp pc3s vdd pmos_lvt l=21n nfin=4 $ as Mpc1
Mps pc4s vss vbcp vdd pmos_lvt l=21n nfin=4 $ always on, the drop of a leg switch
Mpa1 pa1 vbp vdd vdd pmos_lvt l=21n nfin=1 $ code bit 0, 1 fin
Mpa2 pa2 vbp pa1 vdd pmos_lvt l=21n nfin=1 $ as Mpa1
Mpa3 pa3 vbp pa2 vdd pmos_lvt l=21n nfin=1 $ as Mpa1
Mpa4 pa4 vbp pa3 vdd pmos_lvt l=21n nfin=1 $ as Mpa1
Mpas pa4 pc0b vbcp vdd pmos_lvt l=21n nfin=1 $ leg switch, as wide as the leg
Mpb1 pb1 vbp vdd vdd pmos_lvt l=21n nfin=2 $ code bit 1, 2 fins
Mpb2 pb2 vbp pb1 vdd pmos_lvt l=21n nfin=2 $ as Mpb1
Mpb3 pb3 vbp pb2 vdd pmos_lvt l=21n nfin=2 $ as Mpb1
Mpb4 pb4 vbp pb3 vdd pmos_lvt l=21n nfin=2 $ as Mpb1
Mpbs pb4 pc1b vbcp vdd pmos_lvt l=21n nfin=2 $ leg switch, as wide as the leg
Mpe1 pe1 vbp vdd vdd pmos_lvt l=21n nfin=4 $ code bit 2, 4 fins
Mpe2 pe2 vbp pe1 vdd pmos_lvt l=21n nfin=4 $ as Mpe1
Mpe3 pe3 vbp pe2 vdd pmos_lvt l=21n nfin=4 $ as Mpe1
Mpe4 pe4 vbp pe3 vdd pmos_lvt l=21n nfin=4 $ as Mpe1
Mpes pe4 pc2b vbcp vdd pmos_lvt l=21n nfin=4 $ leg switch, as wide as the leg
Mph1 ph1 vbp vdd vdd pmos_lvt l=21n nfin=8 $ code bit 3, 8 fins
Mph2 ph2 vbp ph1 vdd pmos_lvt l=21n nfin=8 $ as Mph1
Mph3 ph3 vbp ph2 vdd pmos_lvt l=21n nfin=8 $ as Mph1
Mph4 ph4 vbp ph3 vdd pmos_lvt l=21n nfin=8 $ as Mph1
Mphs ph4 pc3b vbcp vdd pmos_lvt l=21n nfin=8 $ leg switch, as wide as the leg
Mnc2 vbcp vbcp nc1 vss nmos_lvt l=21n nfin=8
Mnc1 nc1 vbcp vss vss nmos_lvt l=21n nfin=8

* code inverters
Mpi0 pc0b pc0 vdd vdd pmos_lvt l=21n nfin=2
Mni0 pc0b pc0 vss vss nmos_lvt l=21n nfin=2
Mpi1 pc1b pc1 vdd vdd pmos_lvt l=21n nfin=2
Mni1 pc1b pc1 vss vss nmos_lvt l=21n nfin=2
Mpi2 pc2b pc2 vdd vdd pmos_lvt l=21n nfin=2
Mni2 pc2b pc2 vss vss nmos_lvt l=21n nfin=2
Mpi3 pc3b pc3 vdd vdd pmos_lvt l=21n nfin=2
Mni3 pc3b pc3 vss vss nmos_lvt l=21n nfin=2

* wire loads
Cw1 vmid vss {cwire}
Cw2 presetb vss {cwire}
Cw3 vs vss {cwire}
Cw4 pd1 vss {cwire}
Cw5 pm1 vss {cwire}
Cw6 nd1 vss {cwire}
Cw7 pc1s vss {cwire}
Cw8 nc1 vss {cwire}
Cw9 vbp vss {cwire}
Cw10 vbn vss {cwire}
Cw11 vbcp vss {cwire}
Cw12 pd2 vss {cwire}
Cw13 pd3 vss {cwire}
Cw14 pm2 vss {cwire}
Cw15 pm3 vss {cwire}
Cw16 nd2 vss {cwire}
Cw17 nd3 vss {cwire}
Cw18 pc2s vss {cwire}
Cw19 pc3s vss {cwire}
Cw20 pc4s vss {cwire}
Cw21 pa4 vss {cwire}
Cw22 pb4 vss {cwire}
Cw23 pe4 vss {cwire}
Cw24 ph4 vss {cwire}
Cw25 pc0b vss {cwire}
Cw26 pc1b vss {cwire}
Cw27 pc2b vss {cwire}
Cw28 pc3b vss {cwire}
.ends dll_bias
