* iriedge clock multiplier, top level
.subckt dll_top vdd vss ref clk_out band0 band1 band2 band3 band4 cp_en preset guard_en
+ late inwin tq1 tq2 tq3 tq4 refdiv trim0 trim1 trim2 trim3 trim4 trim5
+ trimr0 trimr1 trimr2 trimr3 trimr4 trimr5 pc0 pc1 pc2 pc3

* delay line
Xline vdd vss ref t0 t1 t2 t3 t4 t5 t0b t1b t2b t3b t4b t5b vbn vbp
+ band0 band1 band2 band3 band4 dll_line

* loop
Xpd vdd vss t0 t1 t2 t3 t4 t5 guard_en up upb dn dnb late inwin tq1 tq2 tq3 tq4 divclk
+ dll_pd
Xdiv vdd vss divclk refdiv dll_div
Xcp vdd vss up upb dn dnb cp_en vbcp vctrl trim0 trim1 trim2 trim3 trim4 trim5
+ trimr0 trimr1 trimr2 trimr3 trimr4 trimr5 dll_cp
Xbias vdd vss vctrl preset vbn vbp vbcp pc0 pc1 pc2 pc3 dll_bias

* output
Xcomb vdd vss t0 t1 t2 t3 t4 t5 t0b t1b t2b t3b t4b t5b outp outn dll_comb
Xobuf vdd vss outp outn clk_out dll_obuf

* wire loads
Cw1 t0 vss {cwire}
Cw2 t1 vss {cwire}
Cw3 t2 vss {cwire}
Cw4 t3 vss {cwire}
Cw5 t4 vss {cwire}
Cw6 t5 vss {cwire}
Cw7 t0b vss {cwire}
Cw8 t1b vss {cwire}
Cw9 t2b vss {cwire}
Cw10 t3b vss {cwire}
Cw11 t4b vss {cwire}
Cw12 t5b vss {cwire}
Cw13 up vss {cwire}
Cw14 upb vss {cwire}
Cw15 dn vss {cwire}
Cw16 dnb vss {cwire}
Cw17 vctrl vss {cwire}
Cw18 vbn vss {cwire}
Cw19 vbp vss {cwire}
Cw20 vbcp vss {cwire}
Cw21 outp vss {cwire}
Cw22 outn vss {cwire}
Cw23 late vss {cwire}
Cw24 inwin vss {cwire}
Cw25 tq1 vss {cwire}
Cw26 tq2 vss {cwire}
Cw27 tq3 vss {cwire}
Cw28 tq4 vss {cwire}
Cw29 refdiv vss {cwire}
Cw30 guard_en vss {cwire}
Cw31 cp_en vss {cwire}
Cw32 preset vss {cwire}
Cw33 band0 vss {cwire}
Cw34 band1 vss {cwire}
Cw35 band2 vss {cwire}
Cw36 band3 vss {cwire}
Cw37 band4 vss {cwire}
Cw38 trim0 vss {cwire}
Cw39 trim1 vss {cwire}
Cw40 trim2 vss {cwire}
Cw41 trim3 vss {cwire}
Cw46 trim4 vss {cwire}
Cw47 trim5 vss {cwire}
Cw48 trimr0 vss {cwire}
Cw49 trimr1 vss {cwire}
Cw50 trimr2 vss {cwire}
Cw51 trimr3 vss {cwire}
Cw52 trimr4 vss {cwire}
Cw53 trimr5 vss {cwire}
Cw42 pc0 vss {cwire}
Cw43 pc1 vss {cwire}
Cw44 pc2 vss {cwire}
Cw45 pc3 vss {cwire}
.ends dll_top
