* Loop filter and starve bias
.subckt dll_bias vdd vss vctrl preset vbn vbp vbcp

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
* The diode runs at three times a stage's starve current, and the matched
* stage draws about one and a half times the former current, so the
* converter carries 4.5 times its former current.
Mvi vbp vctrl vs vss nmos_lvt l=21n nfin=36 $ 4.5 times 8 fins, the same Vgs so the window still reaches down to 0.15 V
Rvi vs vss {440*rspread} $ 2 kOhm over 4.5

* supply compensation
* Rcomp draws (vdd - Vsg) / Rcomp through the diode, so the starve current
* rises with the supply and the stage delay holds still
Rcomp vbp vss {2.2k*rspread} $ 10 kOhm over 4.5, the same share of the diode current

* bias-line decoupling
* Each switching edge kicks vbn and vbp by up to 11 mV through the starving
* stacks' gates, and the line's seven stages meet that ripple at alternate
* phases, so their delays alternated by 6 ps at ss_hot. The capacitors hold
* the kick to about 4 mV, and the bias-line pole stays above 300 MHz.
Cbn vbn vss {0.4p*cspread}
Cbp vbp vdd {0.4p*cspread}

* P diode, the starving stack of an inverter at three times its width
* The diode's own conductance sets the pole of the bias line, which carries
* the gates of 14 starving stacks (about 3600 fins), so it runs at three times
* a stage's current to hold that pole above 300 MHz.
Mpd1 pd1 vbp vdd vdd pmos_lvt l=21n nfin=192 $ three times the 64 fins of a stage's stack device
Mpd2 pd2 vbp pd1 vdd pmos_lvt l=21n nfin=192 $ as Mpd1, four in series like the stage
Mpd3 pd3 vbp pd2 vdd pmos_lvt l=21n nfin=192 $ as Mpd1
Mpd4 vbp vbp pd3 vdd pmos_lvt l=21n nfin=192 $ as Mpd1

* N side, mirrored 1:1 into the N starving stack
* The output node carries the tap input and the middle node does not, so
* the rising and falling stage delays are equal only when the N and P
* transitions take the same time, which the N diode's width sets.
Mpm1 pm1 vbp vdd vdd pmos_lvt l=21n nfin=192 $ as Mpd1
Mpm2 pm2 vbp pm1 vdd pmos_lvt l=21n nfin=192 $ as Mpd1
Mpm3 pm3 vbp pm2 vdd pmos_lvt l=21n nfin=192 $ as Mpd1
Mpm4 vbn vbp pm3 vdd pmos_lvt l=21n nfin=192 $ as Mpd1
Mnd4 vbn vbn nd3 vss nmos_lvt l=21n nfin=176 $ 176 fins rather than 192 give the N stacks 9 % more current, so the five rising and falling stage delays add up within 1.2 ps at ss_hot
Mnd3 nd3 vbn nd2 vss nmos_lvt l=21n nfin=176 $ as Mnd4
Mnd2 nd2 vbn nd1 vss nmos_lvt l=21n nfin=176 $ as Mnd4
Mnd1 nd1 vbn vss vss nmos_lvt l=21n nfin=176 $ as Mnd4

* pump current
* The diode carries 4.5 times its former current and the line's delay gain
* rose with the resize, so the mirror takes 8 fins against the diode's 192
* (1/24). That holds the error removed a cycle at 0.37 at ff_cold, under
* the 0.39 of the 64 MHz limit, and raises it from 0.07 to 0.15 at ss_hot.
Mpc1 pc1 vbp vdd vdd pmos_lvt l=21n nfin=8 $ 8/192 of the diode
Mpc2 pc2 vbp pc1 vdd pmos_lvt l=21n nfin=8 $ as Mpc1
Mpc3 pc3 vbp pc2 vdd pmos_lvt l=21n nfin=8 $ as Mpc1
Mpc4 vbcp vbp pc3 vdd pmos_lvt l=21n nfin=8 $ as Mpc1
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
Cw12 pd2 vss {cwire}
Cw13 pd3 vss {cwire}
Cw14 pm2 vss {cwire}
Cw15 pm3 vss {cwire}
Cw16 nd2 vss {cwire}
Cw17 nd3 vss {cwire}
Cw18 pc2 vss {cwire}
Cw19 pc3 vss {cwire}
.ends dll_bias
