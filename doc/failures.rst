Design failures
===============

Each entry gives what failed, the cause and the fix. Figures name the run that showed them.

Operating point fails with the bank switches open
-------------------------------------------------
A stage deck with any bank bit low had no operating point (gmin and source stepping both
failed). The capacitor behind an open bank switch has no DC path, because the BSIM-CMG devices
through OSDI add no conductance across an off channel. Every deck now sets ``rshunt=1e9``, which
puts 1 GOhm from each node to ground. On the loop capacitor that leaks 0.35 nA, or about 0.02 ps of
static phase error at the pump current, which is negligible.

Time step collapses in decks with kit cells
-------------------------------------------
Decks with kit inverters on the reference input stopped with "timestep too small" at an
internal node of the kit inverter. The kit netlists carry extracted resistors of a few
hundredths of an ohm and attofarad capacitors, and with the default ``chgtol`` of 10 fC the
trapezoidal truncation check let those nodes ring. Every deck now sets ``chgtol=1e-18``.

Kit buffers with a static input stall the run
---------------------------------------------
With ``BUFx2`` cells driving the static band and preset inputs, the line deck advanced only a
few picoseconds in two minutes, under trap and under Gear alike. A lone ``BUFx2`` with a static
input simulates normally, so the cause was not found. Static inputs are now driven from a
source through 1 kOhm, about the output resistance of a small kit buffer.

Output buffer did not toggle
----------------------------
In the first combiner and output buffer run (tt, five ideal taps at 800 MHz) the amplifier output
swung between 0.19 and 0.33 V, below the threshold of the first inverter, so ``clk_out`` stayed
high. The combiner's common mode is about 0.49 V, which favours the NMOS half of the
self-biased amplifier. The PMOS devices were made three times the NMOS devices, which centres
the output. The same run then gave a 250.0 ps period and 124.5 ps high time (49.8 % duty).

Stage rise and fall delays differ
---------------------------------
The first line run at tt showed a stage delay of 558 ps for a rising edge and 521 ps for a
falling edge at band 16, the same in every stage, while band 0 showed about 0.2 ps a stage. Both
edges pass one pull-down and one pull-up in each stage, yet the two inverters' falling-output
delays differed by about 40 ps. Because the combiner uses both edges, this difference would add
up tap by tap into the output periods.
