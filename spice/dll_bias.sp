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
* The diode runs at six times a stage's starve current, so the converter
* carries about ten times its former current.
Mvi vbp vctrl vs vss nmos_lvt l=21n nfin=80 $ ten times 8 fins, the same Vgs so the window still reaches down to 0.15 V
Rvi vs vss {200*rspread} $ 2 kOhm over ten

* supply compensation
* Rcomp draws (vdd - Vsg) / Rcomp through the diode, so the starve current
* rises with the supply and the stage delay holds still
Rcomp vbp vss {1k*rspread} $ 10 kOhm over ten, the same share of the diode current

* P diode, the starving stack of an inverter at six times its width
* The diode's own conductance sets the pole of the bias line, which carries
* the gates of 14 starving stacks (about 14000 fins), so it runs at six times
* a stage's current to hold that pole above 300 MHz.
Mpd1 pd1 vbp vdd vdd pmos_lvt l=21n nfin=768 $ six times the 128 fins of a stage's stack device
Mpd2 pd2 vbp pd1 vdd pmos_lvt l=21n nfin=768 $ as Mpd1, eight in series like the stage
Mpd3 pd3 vbp pd2 vdd pmos_lvt l=21n nfin=768 $ as Mpd1, eight in series like the stage
Mpd4 pd4 vbp pd3 vdd pmos_lvt l=21n nfin=768 $ as Mpd1, eight in series like the stage
Mpd5 pd5 vbp pd4 vdd pmos_lvt l=21n nfin=768 $ as Mpd1, eight in series like the stage
Mpd6 pd6 vbp pd5 vdd pmos_lvt l=21n nfin=768 $ as Mpd1, eight in series like the stage
Mpd7 pd7 vbp pd6 vdd pmos_lvt l=21n nfin=768 $ as Mpd1, eight in series like the stage
Mpd8 vbp vbp pd7 vdd pmos_lvt l=21n nfin=768 $ as Mpd1, eight in series like the stage

* N side, mirrored 1:1 into the N starving stack at six times its width
Mpm1 pm1 vbp vdd vdd pmos_lvt l=21n nfin=768 $ as Mpd1
Mpm2 pm2 vbp pm1 vdd pmos_lvt l=21n nfin=768 $ as Mpd1
Mpm3 pm3 vbp pm2 vdd pmos_lvt l=21n nfin=768 $ as Mpd1
Mpm4 pm4 vbp pm3 vdd pmos_lvt l=21n nfin=768 $ as Mpd1
Mpm5 pm5 vbp pm4 vdd pmos_lvt l=21n nfin=768 $ as Mpd1
Mpm6 pm6 vbp pm5 vdd pmos_lvt l=21n nfin=768 $ as Mpd1
Mpm7 pm7 vbp pm6 vdd pmos_lvt l=21n nfin=768 $ as Mpd1
Mpm8 vbn vbp pm7 vdd pmos_lvt l=21n nfin=768 $ as Mpd1
Mnd1 nd1 vbn vss vss nmos_lvt l=21n nfin=768 $ six times the 128 fins of a stage's stack device
Mnd2 nd2 vbn nd1 vss nmos_lvt l=21n nfin=768 $ as Mnd1
Mnd3 nd3 vbn nd2 vss nmos_lvt l=21n nfin=768 $ as Mnd1
Mnd4 nd4 vbn nd3 vss nmos_lvt l=21n nfin=768 $ as Mnd1
Mnd5 nd5 vbn nd4 vss nmos_lvt l=21n nfin=768 $ as Mnd1
Mnd6 nd6 vbn nd5 vss nmos_lvt l=21n nfin=768 $ as Mnd1
Mnd7 nd7 vbn nd6 vss nmos_lvt l=21n nfin=768 $ as Mnd1
Mnd8 vbn vbn nd7 vss nmos_lvt l=21n nfin=768 $ as Mnd1

* pump current
* The diode carries about ten times its former current and the line's delay
* gain rose with the resize, so the mirror takes 13 fins against the
* diode's 768 (1/59). That holds the error removed a cycle near 0.3 at
* ff_cold, under the 0.39 of the 64 MHz limit.
Mpc1 pc1 vbp vdd vdd pmos_lvt l=21n nfin=13 $ 13/768 of the diode
Mpc2 pc2 vbp pc1 vdd pmos_lvt l=21n nfin=13 $ as Mpc1, eight in series like the diode
Mpc3 pc3 vbp pc2 vdd pmos_lvt l=21n nfin=13 $ as Mpc1, eight in series like the diode
Mpc4 pc4 vbp pc3 vdd pmos_lvt l=21n nfin=13 $ as Mpc1, eight in series like the diode
Mpc5 pc5 vbp pc4 vdd pmos_lvt l=21n nfin=13 $ as Mpc1, eight in series like the diode
Mpc6 pc6 vbp pc5 vdd pmos_lvt l=21n nfin=13 $ as Mpc1, eight in series like the diode
Mpc7 pc7 vbp pc6 vdd pmos_lvt l=21n nfin=13 $ as Mpc1, eight in series like the diode
Mpc8 vbcp vbp pc7 vdd pmos_lvt l=21n nfin=13 $ as Mpc1, eight in series like the diode
Mnc2 vbcp vbcp nc1 vss nmos_lvt l=21n nfin=8
Mnc1 nc1 vbcp vss vss nmos_lvt l=21n nfin=8

* wire loads
Cw1 vmid vss {cwire}
Cw2 presetb vss {cwire}
Cw3 vs vss {cwire}
Cw4 vbp vss {cwire}
Cw5 vbn vss {cwire}
Cw6 vbcp vss {cwire}
Cw7 nc1 vss {cwire}
Cw8 pd1 vss {cwire}
Cw9 pd2 vss {cwire}
Cw10 pd3 vss {cwire}
Cw11 pd4 vss {cwire}
Cw12 pd5 vss {cwire}
Cw13 pd6 vss {cwire}
Cw14 pd7 vss {cwire}
Cw15 pm1 vss {cwire}
Cw16 pm2 vss {cwire}
Cw17 pm3 vss {cwire}
Cw18 pm4 vss {cwire}
Cw19 pm5 vss {cwire}
Cw20 pm6 vss {cwire}
Cw21 pm7 vss {cwire}
Cw22 nd1 vss {cwire}
Cw23 nd2 vss {cwire}
Cw24 nd3 vss {cwire}
Cw25 nd4 vss {cwire}
Cw26 nd5 vss {cwire}
Cw27 nd6 vss {cwire}
Cw28 nd7 vss {cwire}
Cw29 pc1 vss {cwire}
Cw30 pc2 vss {cwire}
Cw31 pc3 vss {cwire}
Cw32 pc4 vss {cwire}
Cw33 pc5 vss {cwire}
Cw34 pc6 vss {cwire}
Cw35 pc7 vss {cwire}
.ends dll_bias
