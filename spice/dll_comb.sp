* Current-summing edge combiner
* Five pairs steer I0 between the loads. With an odd number of taps a
* period apart by T/5, three pairs point one way and two the other, and the
* majority flips at every rising and falling tap edge: ten edges a period.
.subckt dll_comb vdd vss t0 t1 t2 t3 t4 t5 t0b t1b t2b t3b t4b t5b outp outn

* loads, I0 R = 100 mV a side
Rp vdd outp {500*rspread}
Rn vdd outn {500*rspread}

* tail reference, I0 = (vdd - Vgs) / Rref, about 200 uA
Rref vdd vbt {1.5k*rspread}
Mr vbt vbt vss vss nmos_lvt l=21n nfin=32 $ as the tails, so I0 stays 1:1

* pairs: tap high pulls outn down
* A pair switches where its gates differ by its own offset, so the offset
* over the gates' slew is a timing skew. 48 fins (3.6 mV a device) hold it
* to 0.67 ps sigma at ss_hot, and the tails at 32 fins keep the steered
* currents alike.
M1a outn t1 s1 vss nmos_lvt l=21n nfin=48 $ pair device, 48 fins for 0.67 ps of skew
M1b outp t1b s1 vss nmos_lvt l=21n nfin=48
M1t s1 vbt vss vss nmos_lvt l=21n nfin=32 $ tail, 32 fins so the pairs steer alike currents
M2a outn t2 s2 vss nmos_lvt l=21n nfin=48
M2b outp t2b s2 vss nmos_lvt l=21n nfin=48
M2t s2 vbt vss vss nmos_lvt l=21n nfin=32
M3a outn t3 s3 vss nmos_lvt l=21n nfin=48
M3b outp t3b s3 vss nmos_lvt l=21n nfin=48
M3t s3 vbt vss vss nmos_lvt l=21n nfin=32
M4a outn t4 s4 vss nmos_lvt l=21n nfin=48
M4b outp t4b s4 vss nmos_lvt l=21n nfin=48
M4t s4 vbt vss vss nmos_lvt l=21n nfin=32
M5a outn t5 s5 vss nmos_lvt l=21n nfin=48
M5b outp t5b s5 vss nmos_lvt l=21n nfin=48
M5t s5 vbt vss vss nmos_lvt l=21n nfin=32

* dummy pair on t0 gives that tap the same load as the others
M0a vdd t0 s0 vss nmos_lvt l=21n nfin=48
M0b vdd t0b s0 vss nmos_lvt l=21n nfin=48
M0t s0 vbt vss vss nmos_lvt l=21n nfin=32

* wire loads
Cw1 outp vss {cwire}
Cw2 outn vss {cwire}
Cw3 vbt vss {cwire}
Cw4 s0 vss {cwire}
Cw5 s1 vss {cwire}
Cw6 s2 vss {cwire}
Cw7 s3 vss {cwire}
Cw8 s4 vss {cwire}
Cw9 s5 vss {cwire}
.ends dll_comb
