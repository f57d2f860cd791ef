* Five-stage delay line with tap buffers
* Stage 0 sits between the reference buffer and t0, and a dummy stage loads
* stage 5, so t0 to t5 all come from alike edges and alike loads.
.subckt dll_line vdd vss in t0 t1 t2 t3 t4 t5 t0b t1b t2b t3b t4b t5b vbn vbp b0 b1 b2 b3 b4

* stages
Xs0 vdd vss in n0 vbn vbp b0 b1 b2 b3 b4 dll_stage
Xs1 vdd vss n0 n1 vbn vbp b0 b1 b2 b3 b4 dll_stage
Xs2 vdd vss n1 n2 vbn vbp b0 b1 b2 b3 b4 dll_stage
Xs3 vdd vss n2 n3 vbn vbp b0 b1 b2 b3 b4 dll_stage
Xs4 vdd vss n3 n4 vbn vbp b0 b1 b2 b3 b4 dll_stage
Xs5 vdd vss n4 n5 vbn vbp b0 b1 b2 b3 b4 dll_stage
Xs6 vdd vss n5 n6 vbn vbp b0 b1 b2 b3 b4 dll_stage

* taps
Xt0 vdd vss n0 t0 t0b dll_tap
Xt1 vdd vss n1 t1 t1b dll_tap
Xt2 vdd vss n2 t2 t2b dll_tap
Xt3 vdd vss n3 t3 t3b dll_tap
Xt4 vdd vss n4 t4 t4b dll_tap
Xt5 vdd vss n5 t5 t5b dll_tap
Xt6 vdd vss n6 t6 t6b dll_tap

* wire loads
Cw0 n0 vss {cwire}
Cw1 n1 vss {cwire}
Cw2 n2 vss {cwire}
Cw3 n3 vss {cwire}
Cw4 n4 vss {cwire}
Cw5 n5 vss {cwire}
Cw6 n6 vss {cwire}
Cw7 t6 vss {cwire}
Cw8 t6b vss {cwire}
.ends dll_line
