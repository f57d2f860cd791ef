RC pulse for the wrdata reader
.subckt rcbuf a y
r1 a t0 1k
c1 t0 0 10f
r2 t0 y 1k
c2 y 0 5f
.ends
vdd vdd 0 0.7
vin in 0 pulse(0 0.7 20p 10p 10p 90p 200p)
xdut in out rcbuf
rload out 0 1meg
rsupply vdd 0 7k
.option method=trap
.tran 10p 400p 0 10p
.control
run
wrdata rc_pulse.txt v(in) v(xdut.t0) v(out) i(vdd)
.endc
.end
