* Phase detector, window and guard
* The reference divider that t0 clocks through divclk is its own block
* (dll_div), placed at the top level.
.subckt dll_pd vdd vss t0 t1 t2 t3 t4 t5 guard_en up upb dn dnb late inwin tq1 tq2 tq3 tq4
+ divclk
Xpfd vdd vss t0 t5 guard_en pass long short up upb dn dnb late inwin c0s c0w divclk dll_pfd
Xsample vdd vss t1 t2 t3 t4 c0s c0w tq1 tq2 tq3 tq4 tq3b dll_sample
Xguard vdd vss tq1 tq2 tq3 tq4 tq3b guard_en pass long short dll_guard

* wire loads
Cw8 c0s vss {cwire}
Cw19 pass vss {cwire}
Cw36 long vss {cwire}
Cw46 short vss {cwire}
Cw51 tq3b vss {cwire}
Cw71 c0w vss {cwire}
.ends dll_pd
