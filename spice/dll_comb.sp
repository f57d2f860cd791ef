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
Mr1 vbt vbt mr1 vss nmos_lvt l=21n nfin=64 $ a copy of the tail stack, so I0 stays 1:1
Mr2 mr1 vbt mr2 vss nmos_lvt l=21n nfin=64 $ as Mr1
Mr3 mr2 vbt mr3 vss nmos_lvt l=21n nfin=64 $ as Mr1
Mr4 mr3 vbt vss vss nmos_lvt l=21n nfin=64 $ as Mr1

* pairs: tap high pulls outn down
* A pair switches where its gates differ by its own offset, so the offset
* over the gates' slew is a timing skew. 48 fins (3.6 mV a device) hold it
* near 0.3 ps. The four pairs that stand still while one flips must cancel,
* so any difference in their tail currents also shifts the output's zero
* crossing. Every tail is a stack of four 64-fin devices.
M1a outn t1 s1 vss nmos_lvt l=21n nfin=48 $ pair device, 48 fins (3.6 mV)
M1b outp t1b s1 vss nmos_lvt l=21n nfin=48
M1t1 s1 vbt t11 vss nmos_lvt l=21n nfin=64 $ tail, 256 fins at four times the length, about 1.5 % current match
M1t2 t11 vbt t12 vss nmos_lvt l=21n nfin=64 $ as M1t1
M1t3 t12 vbt t13 vss nmos_lvt l=21n nfin=64 $ as M1t1
M1t4 t13 vbt vss vss nmos_lvt l=21n nfin=64 $ as M1t1
M2a outn t2 s2 vss nmos_lvt l=21n nfin=48
M2b outp t2b s2 vss nmos_lvt l=21n nfin=48
M2t1 s2 vbt t21 vss nmos_lvt l=21n nfin=64 $ as M1t1
M2t2 t21 vbt t22 vss nmos_lvt l=21n nfin=64 $ as M1t1
M2t3 t22 vbt t23 vss nmos_lvt l=21n nfin=64 $ as M1t1
M2t4 t23 vbt vss vss nmos_lvt l=21n nfin=64 $ as M1t1
M3a outn t3 s3 vss nmos_lvt l=21n nfin=48
M3b outp t3b s3 vss nmos_lvt l=21n nfin=48
M3t1 s3 vbt t31 vss nmos_lvt l=21n nfin=64 $ as M1t1
M3t2 t31 vbt t32 vss nmos_lvt l=21n nfin=64 $ as M1t1
M3t3 t32 vbt t33 vss nmos_lvt l=21n nfin=64 $ as M1t1
M3t4 t33 vbt vss vss nmos_lvt l=21n nfin=64 $ as M1t1
M4a outn t4 s4 vss nmos_lvt l=21n nfin=48
M4b outp t4b s4 vss nmos_lvt l=21n nfin=48
M4t1 s4 vbt t41 vss nmos_lvt l=21n nfin=64 $ as M1t1
M4t2 t41 vbt t42 vss nmos_lvt l=21n nfin=64 $ as M1t1
M4t3 t42 vbt t43 vss nmos_lvt l=21n nfin=64 $ as M1t1
M4t4 t43 vbt vss vss nmos_lvt l=21n nfin=64 $ as M1t1
M5a outn t5 s5 vss nmos_lvt l=21n nfin=48
M5b outp t5b s5 vss nmos_lvt l=21n nfin=48
M5t1 s5 vbt t51 vss nmos_lvt l=21n nfin=64 $ as M1t1
M5t2 t51 vbt t52 vss nmos_lvt l=21n nfin=64 $ as M1t1
M5t3 t52 vbt t53 vss nmos_lvt l=21n nfin=64 $ as M1t1
M5t4 t53 vbt vss vss nmos_lvt l=21n nfin=64 $ as M1t1

* dummy pair on t0 gives that tap the same load as the others
M0a vdd t0 s0 vss nmos_lvt l=21n nfin=48
M0b vdd t0b s0 vss nmos_lvt l=21n nfin=48
M0t1 s0 vbt t01 vss nmos_lvt l=21n nfin=64 $ as M1t1
M0t2 t01 vbt t02 vss nmos_lvt l=21n nfin=64 $ as M1t1
M0t3 t02 vbt t03 vss nmos_lvt l=21n nfin=64 $ as M1t1
M0t4 t03 vbt vss vss nmos_lvt l=21n nfin=64 $ as M1t1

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
Cw10 mr1 vss {cwire}
Cw11 mr2 vss {cwire}
Cw12 mr3 vss {cwire}
Cw13 t01 vss {cwire}
Cw14 t02 vss {cwire}
Cw15 t03 vss {cwire}
Cw16 t11 vss {cwire}
Cw17 t12 vss {cwire}
Cw18 t13 vss {cwire}
Cw19 t21 vss {cwire}
Cw20 t22 vss {cwire}
Cw21 t23 vss {cwire}
Cw22 t31 vss {cwire}
Cw23 t32 vss {cwire}
Cw24 t33 vss {cwire}
Cw25 t41 vss {cwire}
Cw26 t42 vss {cwire}
Cw27 t43 vss {cwire}
Cw28 t51 vss {cwire}
Cw29 t52 vss {cwire}
Cw30 t53 vss {cwire}
.ends dll_comb
