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

Time step collapses at nodes with no capacitance
------------------------------------------------
Line and loop decks stopped with "timestep too small" a few hundred picoseconds into the run,
naming a quiet node near the reference input. Changing the integration method and ``chgtol``
only moved the failure. The cause was a handful of nets with no capacitance at all: the outputs
of the tap load inverters in the line bench, the dummy tap outputs, and several internal nets of
the phase detector. An output driven by a FinFET into no capacitance makes the system stiff
enough that the truncation check never settles. Every net now carries at least ``cwire``, as the
specification asks, and the bench loads carry their fan-out capacitance. Trap at the default
tolerances then ran the typical decks. Line decks at ff_cold still collapse at about 1 ns, under
trap and under Gear, naming the reference driver or its source as the troubled node while an
edge passes tap 4. That cause is not found yet, and the ff_cold line rows stand in the pending
list.

Kit buffers with a static input stall the run
---------------------------------------------
With ``BUFx2`` cells driving the static band and preset inputs, the line deck advanced only a
few picoseconds in two minutes, under trap and under Gear alike. A lone ``BUFx2`` with a static
input simulates normally, so the cause was not found. Static inputs are now driven from a
source through 1 kOhm, about the output resistance of a small kit buffer.

Kit-cell phase detector made the loop too slow to run
-----------------------------------------------------
The first phase detector used kit flip-flops and gates, 520 transistors and about 15,300
extracted resistors and capacitors. A 4 ns slice of the whole loop at tt took 351 s of
transient time (3,346 time points and 10,772 iterations), so the 183 ns loop run would have
taken hours. The phase detector was rewritten in own transistors (static flops with reset for the
PFD and the slow divider stages, TSPC flops for the samplers), with no extracted parasitics.
The bench drivers and the output load became inverters with the fin counts of the kit's INVx2
and INVx4, which keeps extracted nodes out of every deck.

Window flop read t5 late by its setup time
------------------------------------------
In the first own phase detector, the window used two flops with two inverters (about 10 ps) of
delay each. At D = T exactly ``inwin`` read 0, because a TSPC flop needs its data about a setup
time before the clock. The ``late`` flop now serves as the early side of the window, and the
window flop's clock is four inverters (about 20 ps) after t0.

Loop corrected too little each cycle
------------------------------------
The first transistor loop at tt, with a 0.5 pF loop capacitor, locked in 39 ns but removed only
about 7 % of the phase error a cycle (about 9 MHz of bandwidth), against about 0.3 planned. The
plan's estimate assumed that the stage delay is inverse to the V-I converter's current alone,
and the supply compensation current and the switch resistance make the measured delay gain
lower. The loop capacitor is now 0.12 pF, and the loop bench at tt gives lock in 9.0 ns and
settles 90 % to 10 % of a -2 % period step in 6.1 ns.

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
falling edge at band 16, the same in every stage, while band 0 showed about 0.2 ps a stage. The
two inverters' falling-output delays differed by about 40 ps. The bank's NMOS pass switch stops
conducting near vdd - Vth, so a capacitor's switch node then creeps up by subthreshold current
and a falling edge picks the capacitor up at a level set by how long the node had been high. The
line bench measures the first edge after rest, where that history is largest, while steady
clocking showed under 0.5 %. Each bit now switches the far plate of its capacitor to ground, and
a 1-fin PMOS ties a clear bit's plate to the node, so no plate starts an edge from a stale
voltage. The stage bench (``make stage``) then gave at most 0.33 % between rising and falling
first edges at tt, ss_hot and ff_cold, for 10 more transistors a stage.
