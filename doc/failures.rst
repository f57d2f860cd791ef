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
tolerances then ran the typical decks.

Line decks at ff_cold still stop at a 5 ps maximum step, always naming the reference driver's
node ``ref_b``, at a time that moves whenever the deck changes (0.30 to 1.27 ns). Gear, ``xmu``,
a tighter ``abstol``, looser ``vntol`` and ``chgtol``, 2 fF on ``ref_b`` and capacitive combiner
loads were tried, and band 9 at 0.15 V still stopped with each. The cause is not found. The
ff_cold decks run at a 2 ps maximum step (``decks.max_step``). On three tt line decks the two
steps gave delays within 0.04 ps, and the 2 ps step cost 2.3 times the CPU, so tt and ss_hot
keep 5 ps.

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

Band 0 too slow at ss_hot
-------------------------
The first line reached 4.05 GHz with band 0 at ss_hot (247 ps at the top of the window), so the
loop could not start 5 % short at 800 MHz there and doubled wires would miss 4.0 GHz. The fixed
bank capacitance was too large. ``Cfix`` is now 7.5 fF and ``cunit`` 0.6 fF, which keeps the
first band step near 6.5 %. Band 0 at ss_hot then gives 212.8 ps (4.70 GHz) with 1x wires and
230.8 ps (4.33 GHz) with the wire load doubled to 0.30 fF (line bench at ss_hot, schematic).

Singular matrix at the operating point at ff_cold
-------------------------------------------------
The ff_cold line deck of band 14 at 0.585 V failed its operating point with a "singular matrix"
warning in the preset path of the bias block, which ``spice.run`` rightly treats as a failure.
The line decks now go straight to source stepping for the operating point.

Lock window never high in lock
------------------------------
In the first loop at tt, t5 settled 1.9 ps before t0, and ``inwin`` read 0 on every cycle from
12 ns to 40 ns while ``tq`` read 0011, so the logic could never have declared lock. The PD bench
then showed the cause: a TSPC flop still reads data that rises up to 12 ps after its clock when
that clock's edge is slow, and the shared sampling clock drove about eight flop clocks from one
4-fin inverter. ``late`` therefore turned on at +12 ps and the window opened only after t0.
``late`` and ``inwin`` now come from three samplers on their own clock driver, which read t5
through none, one and two inverter pairs. The middle one gives ``late`` at t0, and the outer two
bound ``inwin`` at about one pair delay either side (-7.5 to +8.5 ps at tt, PD bench).

Window too wide
---------------
The first centred window used stacked inverters for its delays and ran from -13.5 to +12.5 ps at
tt and -17.5 to +15.5 ps at ss_hot (PD bench), so lock could be declared beyond a 10 ps error.
Plain inverter pairs and a sampler clock load chosen so the sampler's own offset is about one
pair delay give -9.5 to +10.5 ps at ss_hot. The window follows the gate delay, so it is
-5.5 to +6.5 ps at ff_cold.

Time step collapse at a lightly loaded driver
---------------------------------------------
A PD bench run at tt stopped with "timestep too small" at 17.4 ns, naming ``guard_en``. The
dummy 4-fin driver on the t5 receiver, which gives it the load of the t0 sampling clock, drove
only ``cwire``. It now drives 2 fF, about the load of the real sampling clock.

Combinational loop in the lock detector
---------------------------------------
The first RTL had a logic loop that Yosys reported: the loss signal of ``lock_det`` depended on
its clear input, which came from the sequencer's next state, which depended on loss. Loss now
depends only on the detector's own flops and inputs. Note that ``read_slang`` turns an
incomplete ``always_comb`` into a combinational loop rather than a latch, so the synthesis check
fails on loops as well as on latch cells.

Reset test counted known outputs as unknown
-------------------------------------------
The first reset test counted 808 unknowns on a clean reset. Icarus 13 returns 1 from
``$isunknown`` on a concatenation of known values. The outputs are now gathered into one vector
before the check, and a copy of the logic with one reset removed shows the test still catches a
real unknown.

References outside the specified range locked
---------------------------------------------
The logic bench cases at 560 and 900 MHz expected ``cal_fail``, but with the typical model the
bands reach references of about 300 to 1580 MHz, so the loop simply locked. Nothing in the logic
knew the reference lay outside 640 to 800 MHz. The reference monitor now also counts ``clk``
cycles over four ``refdiv`` periods (32 at 800 MHz, 40 at 640 MHz) and calls the reference out of
range outside 31 to 41 counts. An out-of-range reference is handled as an absent one. The first
version of the count read 800 MHz as out of range now and then, because the synchroniser leaves
reset low and the first rise it shows can be false. A count now starts only after a falling edge
of ``refdiv``.

Model stepped out of the window at ss_hot
-----------------------------------------
Before the band 0 speed-up, 800 MHz locked with band 0 at 0.488 V at ss_hot, and the -2 % period
step pushed ``vctrl`` past the top of the control window, which the model's window assertion
reported. With the faster line the lock point there is 0.335 V.

Pump mismatch far over its budget
---------------------------------
The offset bench at tt, on the first-cut pump and the centred-window PD, gave a nominal static
phase error of +0.47 ps, but seed 1 gave -9.54 ps and seeds 2 and 3 did not bring the pump's net
charge through zero within 5 ps of skew (about -22 and -49 ps by extrapolation). The pump's
source and sink run near weak inversion with about 8 to 48 fins, so their current mismatch sigma
is about 19 % (pump bench, 20 seeds). A resize to a 6 x 288-fin source and a 12 x 48-fin sink and
bias diode, with 64-fin amplifier pairs and stacked folds, brought the DC mismatch sigma to 3.1 to
3.3 % over the window. With its servo output stage at Icp/2 the servo rang with growing
amplitude at a period of about 3.5 ns. Back at Icp/8 the offset deck found no operating point,
and with 10 MOhm shunts on every node, tried outside the project's decks, it gave a nominal error
of +16.7 ps whose cause was not found. The loop keeps the first-cut pump, and the static phase
error under mismatch stays open in ``signoff/pending`` with these three attempts.

Offset bench start-up
---------------------
The first offset runs found the dump node near 0 V, because the PFD flops power up set and the
sink drained the dump node, which took the follower about 10 ns to restore. The pump is now held
off until the first falling edge of t0 has cleared the detector. A start from initial conditions
kicked ``vbp`` by 54 mV, so each seed starts from its own operating point without detector
offsets, and those are applied with ``alter`` 50 ps into the run. The first cycle after a skew
step is off by about 0.9 ps because the stage delay remembers its previous period, so the skew
is read on every cycle. The sign convention of ``delvtrand`` under OSDI was measured on a 2-fin
device at tt: a positive value raises the current of both device types (NMOS at +20 mV, 12.78 to
16.16 uA), so the mismatch helper writes the negative of the drawn threshold shift.

Loop gain differed with the error's sign
----------------------------------------
The first loop removed about 0.53 of its error a cycle while the line was short and 0.36 after
the period step that left it long. The pump's DC currents match within 0.1 % and the guard never
acted, so neither was the cause. A rerun of the first loop at tt with the dn side's charge read
per ps of skew showed 0.13 to 0.19 mV on the dn side against 0.095 to 0.10 mV on the up side.
After power-up the dump node sat at 0.15 V while ``vctrl`` was at 0.37 V, and the follower,
which slews its 100 fF at about 2 uA, reached ``vctrl`` only after about 20 ns. Until then the
sink node jumped from 0.13 to 0.32 V whenever the dn switch closed and drew that charge from
``vctrl``. The loop bench now enables the pump once the dump node has reached ``vctrl`` (10 ns at
tt, 14 ns at ss_hot, 8 ns at ff_cold) and fails if the two differ by more than 5 mV then. The
gains on both sides then agree within 15 % (0.160 and 0.169 at tt). In operation the logic's
settle time and band search keep the pump off for about 1 us before the loop closes, far longer
than the follower needs here, but that start has not been run on transistors.

Loop gain spread over the corners
---------------------------------
The loop removes 4.5 to 4.8 times as much of its error a cycle at ff_cold (band 21) as at ss_hot
(band 0), and about 2.1 times as much as at tt, because the delay gain grows with the band's
capacitance while the pump current follows the starve current. A loop capacitor sized for K of
0.25 at tt would give about 0.5 at ff_cold, over the 64 MHz row, so ``Cloop`` is 0.22 pF, sized
at ff_cold (K 0.353, 56.4 MHz). That leaves K at 0.17 at tt and 0.075 at ss_hot, so the slow
corner locks and settles slowly. Holding K near 0.25 everywhere needs a pump current or a loop
capacitor that scales with the band.

Loop deck stopped at tt
-----------------------
The tt loop deck stopped with "timestep too small" at 69 ns at a 5 ps maximum step, naming the
t0 receiver of the phase detector, and now runs at 4 ps. Listing ``vdd`` in the ``.ic`` line
under ``uic`` stopped the run at 21 ps on the reference driver, so the supply is not listed.

Shorter PFD overlap moved the loop away from the model
------------------------------------------------------
With the PFD reset through two inverters in place of six, the PD bench showed 36 ps of overlap at
tt and 26 ps at ff_cold with the pump's charge linear through zero. In the closed loop, however,
the fraction of the error removed a cycle after the period step rose from 0.169 to 0.200 at tt
and from 0.074 to 0.087 at ss_hot, and the step settled in 11.95 ns at tt against the model's
15.5 ns, a 29.8 % gap over the 20 % row (17.1 % at ss_hot). The model takes its pump gain from
DC currents and its overlap from a lone PD run, so it does not see this. The six-inverter reset
is kept until the model carries the gain of the shorter overlap.

Singular matrix in the pump bench's seeds
-----------------------------------------
After the pump bench moved to source stepping alone (``gminsteps=0``), which the resized pump
needed, seed 4 at tt stopped with a "singular matrix" warning at the dn switch driver of the
first-cut pump, and ``spice.run`` rightly failed the run. With gmin stepping back, ``make cp`` at
tt passed every seed.

Dump follower ran out of output current
---------------------------------------
With the first-cut pump, seeds put the dump node 80 to 225 mV away from ``vctrl`` (pump bench
mismatch deck, tt, 20 seeds, follower sigma 100 mV). Zeroing the follower's own threshold
offsets left that figure at 78 mV, so the follower was not the source of the error: its
class-A output stage, biased at Icp/8, could carry only about 2.5 uA, while the dump node takes
the difference of the source and sink currents for most of the period (4 uA and more at 20 %
mismatch). A pulsed run of the pump alone gave about 0.3 ps of static phase error a millivolt of
dump offset, from the charge on ``sp`` and ``sn`` that moves at every switch edge, so seeds
reached 67 ps. The follower's second stage now runs at Icp/2 with an output at twice that
current (about 1 kOhm against a load current, 3.4 mV at 6 uA), and its devices are 24 times
larger (offset sigma 6 mV). The pulsed residual of the pump alone went from a sigma of 18.9 ps
to 2.7 ps at tt (worst of 20 seeds 67 to 6.1 ps).

Weak-inversion source pair set the pump's mismatch
--------------------------------------------------
With mismatch on one group of the pump's devices at a time (pump bench deck, tt, 20 seeds), the
48-fin source and its replica gave 13.2 % of the 14.2 % up/down mismatch sigma, the sinks
3.4 % and the switches 0.2 %, and the servo's 25 mV offset under 0.4 %. The source runs near
weak inversion, where 5 mV of threshold difference is 13 % of current. A stack of one 48-fin and
three 96-fin devices brought it to 5.3 % in all, with the small device on the switched node
``sp``. The sinks became stacks of eight for sixteen times the area of the bias diode.

Off trim legs left an operating point in NaN
--------------------------------------------
After the sink trim was added, one ff_cold seed of the pump bench ended its operating point with
every node at NaN, under both gmin and source stepping. The off trim legs leave seven inner nodes
of an eight-stack with no DC path except leakage at -40 C. The pump bench now adds the 1 GOhm
node shunts that every other deck has, and the seed passes.

Trim walked the error out of the window
---------------------------------------
In the logic bench, a centre sampler offset by 10 ps (``trim_sampler_10``) led the trim up from
code 8 to 14, and the last step put the error at 10.07 ps, outside the 10 ps window, for 11
reference cycles. Reading only ``late`` and ``inwin``, the logic cannot tell a step that will
leave the window from one that will not. The trim's own steps now stay within four codes of the
mid code (about 6.7 ps at tt and 8.8 ps at ss_hot), enough for the pump's residual. Two rules
were also added on the way: a step followed by a window miss is undone, and the batch that
reverses the direction steps back and freezes the code. The first stopped a search that kept a
code out of the window; the second keeps a noiseless loop from resting one code off zero.

Fine PD deck stopped on an even step
------------------------------------
The PD bench's first fine deck, with the t5 skew stepped on even tenths of a picosecond, stopped
with "timestep too small" at 61.7484 ns (node ``vhold#branch``), the t5 edge of the -1.6 ps
step on the way down, at exactly the same instant at tt (5 and 4 ps maximum step) and at
ss_hot, with nothing else switching. The cause was not found. With the steps moved half a step
off the 1 ps points the deck runs at all three corners.

Ringing of the enlarged follower
--------------------------------
With its devices 24 times larger, the dump follower rang at about 33 MHz with 15 mV amplitude
that did not decay (pump bench pulsed deck, tt, 60 uA), and in the tt loop the dump node was
still 46 mV from ``vctrl`` when the pump was enabled, so the loop bench failed. The first stage's
output nodes, loaded by the large devices, made a pole near 40 MHz beside the output's own. A
50 fF Miller capacitor from the output back to the inverting input of the second stage splits
the two. On the final pump the dump node stays within 6.8 mV of ``vctrl`` from 10 to 30 ns, with
no ringing, at every corner and at 5 uA (0.15 V), 20 uA (0.35 V) and 60 uA (0.35 V and
vdd - 0.15 V), in the pump bench's pulsed deck run for 30 ns.

Loop start moved by the follower's power-up
-------------------------------------------
With the larger follower, whose 384 fins of input gate sit on ``vctrl``, the loop decks'
power-up from zero moved ``vctrl`` by +17 mV at tt before the pump was enabled, so the line
started 8.1 % short at tt and about 10 % at ff_cold instead of 5 %. The ff_cold loop then locked
at 22.9 ns, too late for its 48 held cycles before the period step, and at ss_hot the step
response had not reached its 10 % point when the run ended. The loop bench now runs the
power-up alone up to the pump's enable, reads the move of ``vctrl``, and starts the full run
that much lower. The inputs also add capacitance to ``vctrl``, which lowered the gain at ss_hot
to about 0.067 a cycle, so the ss_hot run goes on 40 cycles after the step instead of 33.

Detector mismatch sets the static error
---------------------------------------
Once the pump alone came to 2.75 ps sigma (pump bench pulsed deck, tt, 20 seeds), the offset
bench at tt on the same pump (nominal and seeds 1 to 7) still gave errors of up to +19.0 ps at the
mid trim code, and in those seeds the ``late`` sampler and the ``inwin`` window had moved by
13 ps with the error. The detector's samplers and its t0 and t5 paths are built of 1 to 4-fin
devices, 12.5 to 25 mV of threshold sigma each, and the TSPC samplers' first stage runs on a
single fin. The trim, which steps toward the ``late`` sampler, then moves some seeds away from
zero (seed 3 from -2.1 to -6.2 ps). The detector must be sized for its paths' matching before
the row can be met; it stands in ``signoff/pending``.

Model pump deck stopped on the preset gate
------------------------------------------
On the final pump the model's pump deck at tt (run inside the loop bench) stopped with a
"singular matrix" warning at the drain of the preset gate's off PMOS during source stepping,
which ``spice.run`` rightly rejects, although the stepping then completed. Gmin stepping met the
same warning at ``presetb``. Source stepping with gmin at 1e-14 runs clean, so the deck retries
with it.

Offset decks started from another deck's voltages
-------------------------------------------------
Seeds of the offset bench started from the nominal deck's settled node voltages left the
follower's inner nodes at zero, so seed 1 enabled its pump with the dump node 210 mV low and its
charge drifted by 8.6 ps. Mismatch on the stages that drive t0 and t5 moved the measured skews
by 5 to 19 ps, so the skew staircase missed the zero-charge point. Every deck now starts from a
power-up and settles for 18 cycles before the pump is enabled, and those stages stay nominal
(their delay is read at their outputs, so it cannot enter the error).

Supply ripple drops lock at ss_hot
----------------------------------
With 10 mV of 50 MHz ripple on the supply at ss_hot and 640 MHz, the output period swung 43.8 ps
peak to peak and ``inwin`` was low in 20 of 26 cycles, so the logic would raise ``lol``
(``signoff sim signoff/iriedge.toml ripple --corner ss_hot``, schematic). The line's supply
sensitivity is about -1 over the whole window, the same at 50 MHz as at DC. ``Rcomp``'s current
rises about 1.6 % for 1 % of vdd, and the V-I device's drain is ``vbp``, only 0.25 to 0.30 V at
ss_hot, so near the top of the window it is close to triode and its current follows the supply
too. A larger ``Rcomp``, other V-I devices and a self-biased floor brought the sensitivity at the
lock point to -0.45 at best and left the top of the window near -1.1. The row stands in
``signoff/pending``.

Ripple bench read ``inwin`` between the rails
---------------------------------------------
Under ripple the window sampler decides close to its edge and ``inwin`` settled between the
rails on some cycles, so a strict logic-level read rejected the run. The bench now reads each
cycle's ``inwin`` against half the supply.

Ripple comparison without ``Rcomp`` had no start voltage
--------------------------------------------------------
Without ``Rcomp`` no edge passes the line at 0.15 V, and the loop bench's start search begins
there, so the comparison run stopped. It now bisects from the preset voltage upward, and a
secant start that ends more than 0.2 % off (it stopped 1.5 % short on one trial's bent delay
curve) also falls back to bisection. In that run the dump node was still 25.6 mV from ``vctrl``
when the pump came on and stayed about 7 mV below it, so the comparison run prints that gap,
while the row's run still fails above 5 mV.

Noise deck too slow as one deck
-------------------------------
The first ``.noise`` deck of the jitter estimate held every block with the whole line and took
3 minutes a bias point, because a noise analysis costs in proportion to the devices in the deck.
It is now one small deck a block, a few seconds each.

Kick windows missed the buffer's answer
---------------------------------------
The kicks on the combiner's output edge were spread over a window that closed before the output
buffer had answered, because the buffer's amplifier responds over 30 to 60 ps, well after the
combiner's 7 ps edge. Output-edge kick windows are now at least 40 ps wide, and each wave (rising
and falling) spreads its own kicks over the whole window. A unit test checks the spread. The
first linearity check also found no stage kick large enough, because its twice-charge cycles
visited only the window's edges, so the kicks now go from the middle of the window outward.

Mismatch spur far over the row
------------------------------
The spur bench at ss_hot gave a mean spur of -18.6 dBc over seeds 1 to 20 against the
specification's -32 dBc, while the nominal devices gave -59.3 dBc (``signoff sim
signoff/iriedge.toml spur --corner ss_hot``, schematic). The tap-to-tap delays spread by 3.94 % of
td. Fitting each seed's delays against its own drawn offsets puts about three quarters of a
stage's variance on its 4-fin switches, whose threshold meets a slow starved edge at about
0.35 ps/mV, and most of the rest on the tap buffers' 2-fin input inverters. The line was sized
for its range and noise, and its matching was never sized against the spur. The row stands in
``signoff/pending`` with the resize that the estimate asks for.

Seed 20 loses output pulses
---------------------------
In seed 20 at ss_hot the falling edges reach t5 0.067 T later than the rising ones (tap duty
56.7 %), so falling and rising edges of different taps meet, the combiner's output stands still
for up to a period and ``clk_out`` drops pulses (-3.9 dBc). The loop locks the rising edges only,
and nothing holds the falling ones. A duty-cycle trim is later work, so the datasheet lists it.

Spur bench could not import the Rayleigh model
----------------------------------------------
Scripts run from ``benches/`` found ``benches/model.py`` before the ``model/`` folder, so the
import of ``model/spur.py`` failed under ``signoff``. The bench loads it by path, and ``model/``
has an ``__init__.py`` for the noise estimate.

Static-error decks without an operating point
---------------------------------------------
The spur bench first settled each seed's static-error deck from a power-up at a coarse step,
which stopped with "timestep too small" at 10 to 50 ps steps on the reference driver and a bank
node. Starting from saved node voltages with ``uic`` kicked the hold source to -1.5 A. The bench
now settles the nominal deck once a corner and solves each seed's operating point from those
voltages with ``.nodeset``, by source stepping first (about 8 s) because Newton and gmin stepping
fail even from good voltages. Seeds 10 and 12 at ss_hot and 2, 4 and 5 at tt still found none, and
the power-up fallback then stopped at seed 2 at tt. That deck ran through at a 2 ps maximum step
(472 CPU-seconds), which is now the last fallback.

Single-ended tap edges misread the spur
---------------------------------------
Tap edges read at vdd/2 on the true output alone put the spur computed from the edges 2.8 dB off
the FFT for seed 1 at ss_hot. The combiner pair switches where the true and complement outputs
cross, and edges read there come within 0.5 dB.

Compensation built on a wrong premise
-------------------------------------
The supply compensation assumed that a starved stage at constant current slows as the supply
rises, about one for one. With both bias diode currents held by bench sources, the line's
sensitivity at ss_hot runs from +0.54 at 15 uA to -0.79 at 62 uA (tt and ff_cold alike), because
the small switching devices set more of the delay as the current grows. A starve current with one
supply slope therefore cannot hold the delay at both ends of the window. A converter on its own
diode (fourth trial in the ripple guide) met the ripple row at ss_hot in one variant, but it
halved the current at mid-window, which moved every lock to band 0, slowed the dump follower
(20.7 mV from ``vctrl`` when the pump came on at ss_hot) and left the loop's model unlocked at
800 MHz at ss_hot for a reason not yet found. ``dll_bias`` is unchanged until a trial holds every
row.

Locked held after the detector dropped lock
-------------------------------------------
In the logic bench at 5b5d115 with the case ``lock_cleared_at_entry`` added, one sample off 0011
in the cycle in which the lock detector raised lock cleared that lock while the sequencer entered
TRACK. TRACK was left only on a loss, and the detector reports a loss only while it holds lock,
so ``locked`` stayed high for the whole case (241 cycles) without the detector's lock, and a
+15 ps error raised no ``lol`` within 1 us. The sequencer now enters TRACK only on lock without a
loss in the same cycle, and leaves TRACK whenever the detector's lock drops.

Lock needing an unbroken run of samples
---------------------------------------
With the window missed on one logic clock in six (``lock_window_sixth``, same run), the loop
never locked within 2 us, because lock needed 64 in-window samples in a row and ACQUIRE timed out
only when ``inwin`` never rose. Lock is now declared on four batches of 16 samples in a row, each
with at least 12 samples in the window on 0011, and ACQUIRE times out when lock has not come.

Trim stepping to and fro outside the window
-------------------------------------------
A seed at +12 ps with the centre sampler 10.5 ps late (``trim_seed_12``, same run) stepped the
trim from 8 to 7 (10.30 ps, still outside the window and now reading early) and back, 30 steps
in 20 us, with no lock, no band retry and no ``cal_fail``. Each ACQUIRE step restarted the
timeouts, and a trial ran on the 0011 pattern whether or not the window had been seen. The trim
now steps only on batches that saw the window, at most four steps, and ends at its first
reversal.

Trim walking out of the window in TRACK
---------------------------------------
A sampler 10 ps late with +4 ps of pump error (``trim_sampler_pump``, same run) stepped the trim
from 8 to 12 in TRACK. The error reached 10.73 ps, the undo fell on the cycle of the loss, the
undo was forgotten at the next TRACK entry, and the cycle repeated: 10 lock drops and 11
calibrations in 20 us. A step is now undone at 4 misses in 16 samples, before the detector's 8,
and the undone code is never tried again until the start code is restored.

Trim moved while the window stayed shut
---------------------------------------
Band 0 forced at 800 MHz (``override_rail_fail``, same run) put ``vctrl`` on the rail at
-91.79 ps with 0011 on the taps. The trim stepped from 8 to 10 on batches with every sample
missed, each step holding off the timeout, so no ``cal_fail`` came within 1 us of the enable, and
the next calibration locked at code 10. The trim now needs the window seen in its batch, and its
start code and travel are restored at a band retry and at ``cal_fail``.

Band retry beyond the lock time
-------------------------------
With the window held shut until the first acquisition timed out at 720 MHz
(``retry_lock_time``, same run), the trim took its four steps first, and the loop locked 4.47 us
after reset on the retried band, against 2 us. With the trim stepping only on a seen window and a
single ACQUIRE timeout of 96 cycles, the same case locks 1.70 us after reset.

Static error read while it still drifted
----------------------------------------
The loop bench read ``spe_ps`` over the 16 cycles that follow the 32 lock cycles. At ss_hot the
loop removes only about 0.07 of its error a cycle, and a slower creep follows as the dump node
settles below ``vctrl``, so those cycles still drifted by 0.18 ps a cycle (CI run at cf476ce). The
bench now reads the error over the last 16 cycles before the period step, prints their drift
(``spe_drift_ps_per_cycle``, the least-squares slope) and fails above 0.05 ps a cycle. At ss_hot
the step now comes at cycle 100, and the error reads +1.94 ps with a drift of 0.016 ps a cycle
(``signoff sim`` at 3e6bc80).

ff_cold loop at a 4 ps step
---------------------------
To save CPU, the ff_cold loop deck was run at a 4 ps maximum step. Its power-up stopped with
"timestep too small" at 16 ps on the reference driver's node ``ref_b``, and with a 2 ps print step
under the 4 ps maximum it stopped at 1.62 ns on the same node. The noise estimate's kick run at
ff_cold stopped at 5.89 ns on ``ref_b`` at 4 ps as well, although its run without kicks passed.
Every ff_cold deck that holds the reference driver therefore keeps the corner's 2 ps step, which
is why its CPU a cycle is about twice that at tt. The noise estimate's retry at 2 ps had never
fired, because it looked for ngspice's message in lower case only, and it now logs the retry
without that message.

Offset decks from the nominal state
-----------------------------------
The offset bench's decks first replayed the stage edges with 24 points each from a pwl source, and
every point was a breakpoint, so a cycle cost about 12 CPU-seconds at tt. A behavioural source
with the same points has no breakpoints and cost half as much, but it moved the nominal charge a
cycle by up to 15 aC (about 1.2 ps) from one cycle to the next and its mean by 0.6 ps, because its
time steps fall differently in every cycle. Eight points from a pwl source keep the charge within
2 aC from cycle to cycle at about 9 CPU-seconds a cycle. An operating point guided by the settled
nominal voltages (``.nodeset``) left the dump node 25 mV below ``vctrl`` and took in 9.7 fC in the
first cycle, so every deck now holds those voltages while its operating point is solved (``.ic``).
A seed's pump still starts from the nominal servo and follower voltages, and at tt its first read
cycle lay up to 150 aC from its settled charge, settling by a factor of about 0.2 a cycle (seed 2)
or ringing by a factor of about -0.6 (seed 5), so the pair that follows can still lie about 1 to
2 ps of skew from the settled value.
The first ss_hot run of the bench stopped at seed 2, whose read at its first zero at code 8 put
the zero 12.5 ps away, beyond the 10 ps that one pair may move it. Such a read now moves the skew
by 10 ps and reads again, up to three times, and the bench fails only where no read comes within
10 ps. The second ss_hot run stopped at seed 4, whose first zero from the +-12 ps pairs lay at
+24.4 ps, beyond the 10 ps that the fit may reach past them. That zero is only the first guess
for the reads. With a 30 ps reach the third run stopped at seed 9 (+46.2 ps), so the first guess
now has no limit and the reads, each moving at most 10 ps, decide.

Mismatch decks of the detector without the pump
-----------------------------------------------
The first seeded PD deck held the detector alone, with its outputs loaded by bench inverters of
the pump's gate fins or by ``cwire`` alone. At tt it stopped with "timestep too small" 60 to 90 ps
after a t0 edge, with trap and with gear, whether the static inputs came through 1 kOhm, 1 mOhm or
a tie, naming whichever node came first in the deck. With the nominal pump in place, held off by
``cp_en`` low, with its bias block and ``vctrl`` held, the same deck ran. The cause was not found,
so the seed decks keep the disabled pump.

Seed decks that stop where the nominal one runs
-----------------------------------------------
Seeds 1 and 3 of the detector of commit 5b5d115 stopped the seeded deck at 5 ps near an edge of t0
at tt, where the nominal deck ran through, and both ran at 4 ps. A larger ``itl4`` (60 Newton
iterations) left the failure at the same instant. The bench runs a stopped deck again at 4 ps and
then at 2 ps, and prints only the last failure.

Lightly loaded drivers in the sized detector
--------------------------------------------
The first sizing for matching (every matched device at 8 fins, 16-fin drivers for ``c0s``,
``c0w``, ``d5`` and ``rn``, the up and dn gates at four times with 8-fin drivers) stopped every PD
bench deck at tt with "timestep too small", the sweep deck at the first falling edge of t0
(3.69 ns), and its seeded nominal deck ran only at 2 ps. The PD bench's own decks, stopped at
5 ns, located the cause in drivers that drive less than their own gate area. Receivers of 8 fins
alone, each driving one 2-fin inverter on t1 to t4, stopped the sweep deck at 5.27 ns, and with
4 fF on ``r1`` to ``r4`` it ran. Four times ``cwire`` on the samplers' internal nets, 8-fin
drivers for ``c0s``, ``d5`` and ``rn`` with ``rn`` driven from a 2-fin NAND, a 2-fin output
inverter in the samplers and the up and dn gates at their first sizes removed the other early
stops.

Sized detector stops the fine deck
----------------------------------
With the fixes above the sized detector passed the checks of the PD bench's cases deck at tt,
but its sweep deck stopped at 9.36 ns (the PFD reset) and its fine deck at 18.71 ns, where t0
and t5 fall within a fraction of a picosecond of each other and the clear pulse starts. 2 fF on
``upq`` and ``dnq`` and 1 fF on the samplers' ``qb`` took the sweep deck past 9.8 ns, but the fine
deck stopped at the same instant, and so it did with the up and dn gates sized too. The cause was
not found, so ``dll_pd`` keeps its first-cut sizes and the attempt stands in
commit 8216bc5.

Matching resize of the line
---------------------------
The first resize (128-fin switches, starving stacks of four 64-fin devices, a 64-fin tap input)
cut the stage spread at ss_hot from 2.9 % to 1.45 % of td, against the 0.5 % that the area alone
predicted. A least-squares fit of the matching bench's seeds against their drawn offsets showed
three causes. The starving stacks run in moderate inversion (``vbn`` 0.335 V at the ss_hot lock
point), and the device next to the switch carries more of the stack's error than the one at the
rail. Both switches of an inverter count on each edge at about 0.4 ps/mV, because the device that
turns off shares the crossing with the one that turns on. The tap input inverter, once large,
kicks the line node through its gate-drain capacitance as it switches, which moved the stage
delay read at half the supply by 0.27 ps/mV of its threshold (0.63 ps/mV at 128 fins) and the tap
delay by the opposite amount. The tap-to-tap spacing, which sets the spur, is therefore smaller
than the stage and tap spreads added up, and the matching bench prints it too.

With the switches no longer setting part of the delay, the line's delay gain at the ss_hot lock
point rose from 1.9 to 4.3 ns/V. With the pump current held, a trial with eight-deep stacks gave
K = 0.47 at ff_cold, over the 0.39 of the 64 MHz row, so the pump mirror is now smaller.

The tap input loads the stage output and not the middle node, so the rising stage delay (middle
node falling, output rising) and the falling one no longer matched: 7.4 ps a stage at ss_hot with
eight-deep stacks and a 128-fin tap input. The loop locks only the rising edges, so the falling
edges drifted by five times that at t5, and the spur bench's nominal devices gave -20.0 dBc
against -59.3 dBc before. A fixed capacitor on the middle node evened the delays only slowly (10
and 20 fF gave 3.9 and 2.4 ps) and cost band 0 half its speed. The N diode is now 176 fins rather
than 192, which gives the N stacks 9 % more current and brings the difference to 0.15 ps at ss_hot.

Eight-deep stacks and combiner tails stacked four deep made the line bench's decks at tt stop
with "timestep too small" on the reference driver's ``ref_b`` (band 16 and band 4 at 0.35 V,
band 0 at 0.55 V), at times that moved with every change. With the combiner as first sized and
four-deep stacks, the same decks ran. The pair skew that the stacked tails had brought to
0.54 ps is therefore 0.73 ps again.

The spur bench's record deck found no operating point at ff_cold (time step too small at
``ref_b`` at the first time point, with and without source stepping). The matching bench takes
its lock voltage and delay gain from the line bench's own deck, which runs at every corner.

Spur run stopped by a power-up start
------------------------------------
On the resized line the spur bench at ss_hot found no operating point for the static error decks
of seeds 2 and 3 (time step too small at the first time point, with source stepping and with the
full sequence), against 2 of 20 seeds before. Seed 2's power-up start then stopped the bench with
"cycle 0: 2 n0 edges near 3.0000e-10 s", so the run gave no figure. The static error deck's
operating point on the larger bias block and line is the open cause. Until it is found, the spur
rows have no figure on this sizing.

Resized line's dump node off at the pump's enable
-------------------------------------------------
On the resized line (93650a3) the ss_hot loop bench stopped before its loop transient, because
the pump's dump node sat 7.1 mV from ``vctrl`` when the pump was enabled, against the bench's
5 mV. The resize changed the bias block the pump hangs on (the converter and the supply term
carry 4.5 times their former current, and the pump mirror is 4 x 8 fins against diodes of
4 x 192), and the cause has not been found yet. The netlists keep the cf476ce sizes until the
resized line's loop runs at every corner. The next step is to read the follower's settling on
the new bias block.

Offset seed that never settles at ss_hot
----------------------------------------
In the whole CI run of abc8128 the ss_hot offset run stopped at seed 18 after four reads at code 8
(skews +20, +10, 0 and -10 ps), none of which bracketed a zero within 10 ps. The records show why.
Within each read the pump's charge a cycle fell by 40 to 60 aC from one cycle to the next (336,
298 and 234 aC at +20 ps, 49, 17 and -39 aC at -10 ps), while a step of skew moves it by only
about 9 aC/ps, so every read was set by the seed's servo settling from the nominal state and not
by its skew. The sampler flipped between +10 and 0 ps, so the seed's zero is not far out. Moving
the reads further, as was done for seeds 2, 4 and 9, cannot cure this. The fix is to start each
seed's decks from that seed's own settled state (a settling deck with the pump off, whose final
voltages seed the reads), and the bench keeps its present reads until that is built.

Spur bench on the resized line
------------------------------
The spur bench of abc8128 ran on the resized line of 93650a3. At ss_hot every seed's record was
measured (mean -26.9 dBc, no seed losing an edge), but the bench then failed its own check, because
a tap edge moved by 0.41 ps between periods of a record against its 0.1 ps limit, so the line had
not settled within the record's warm-up. At tt seed 1 stopped on the time step at ``ref_b`` at
4.96 ns with both starts, the node that also stopped the line bench's decks of the stacked
tails. Neither cause has been found, and both stand with the resize until it is taken up again
(line matching guide).

Offset seeds settling from the nominal servo state
--------------------------------------------------
Every deck of an offset seed held all its nodes at the nominal power-up's settled voltages while
its operating point was solved, so the seed's servo and follower started a few mV away from their
own balance. In such a deck at ss_hot (netlists of d701938, band 0, 12 cycles at the nominal
zero) seed 18 rang from +163 aC to -51 aC and back to +35 aC a cycle, and seed 4 crept from
-60 aC to -29 aC, still moving 2 aC a cycle after 12 cycles. That is the drift that stopped seed
18 in the CI run. The
reads now solve the pump's and bias block's own operating point (``.nodeset`` from the nominal
voltages) with the detector and tap buffers held (``.ic``). From that start seed 18 read +5.5 aC
in its first cycle and 4.4 to 5.3 aC after it, and seed 4 read -24.0 aC and then -22.2 to
-23.0 aC. The first cycle is not always that close (seed 5 at code 6 at tt: -19.5 aC, then
-11.7 to -12.0 aC), so every read keeps its start cycle.

Pump servo that oscillates under mismatch
-----------------------------------------
With the pump idle (``up`` and ``dn`` low, ``vctrl`` held) and the edges stopped, seeds 7, 9,
15 and 18 at tt keep swinging after the kick of the nominal voltages, on the netlists of
d701938. Seed 9 swings 35.5 mV peak to peak on the replica node ``rep`` and 7.6 mV on ``dump``
with a period of 10.1 ns, seed 7 22 mV on ``rep`` with 4.6 ns, seed 18 23 mV and seed 15 3.4 mV,
40 ns after the start. Seed 9 gave the same swing and period at a 5 ps step with trap and at a
20 ps step with gear, so the oscillation is not the integration's. The nominal devices and
the other seeds settle to under 0.01 mV. The replica servo and the dump follower share the
replica source and ``vctrl``, and mismatch moves their operating points enough to leave one of
the two loops without phase margin. The cause inside the pump has not been found, and the pump
is not changed by this work. The offset bench checks every seed's idle pump on a deck of the pump
and bias block alone and gives no static error for a seed that still swings 0.5 mV after 80 ns,
so the row stays open with the seeds named. In its runs that check failed seeds 7, 9, 15 and 18 at
tt and ff_cold and seed 9 at ss_hot (swings of 1.2 to 43.7 mV, periods of 3.1 to 10.2 ns).

Whole offset deck stopped when its edges were stopped
-----------------------------------------------------
A settling deck of the whole offset deck with the edges held low, run for 40 ns at a 50 ps step,
settled every stable tt seed in about 14 CPU-seconds. At ss_hot the nominal deck stopped with
"timestep too small" at ``n0`` at 17.9 ns, at 50 ps and at 20 ps alike. With no clock the
dynamic nodes of the detector's TSPC divider flops leak to mid-supply at 125 C, and ``v1`` and
``v2`` then cross over slowly, which the step control cannot follow. The settling check now holds
the pump and bias block only, whose nodes are all static.

Operating point at another trim code
------------------------------------
A read at a code other than 8 from the kept voltages of code 8 fell back on gmin stepping, and its
operating point took 11.5 CPU-seconds against 0.3 s at code 8 (nominal read at code 12, tt). The
legs that the new code turns on start from 0 V stack voltages. The reads now take the kept
voltages of the conducting leg of code 8 for every leg that the new code turns on, and those of an
open leg for every leg that it turns off. The same read then solved its operating point without
gmin stepping and gave the same zero within 0.01 ps.

Nominal trim step beyond one read at ss_hot
-------------------------------------------
The first ss_hot run of the offset bench with one read for the trim step (bench of cf97750) stopped
after the power-up, because the nominal zero at code 12 lay more than 10 ps from the one at code
8 (+3.19 ps), beyond what one read may move it. Code 12 is now read again at the zero of the read
before, up to four reads, as every code of a seed's walk is.

Offset power-up still settling at ff_cold
-----------------------------------------
On the netlists of d701938 the ff_cold run of the offset bench (bench of bf7cffc) found its
nominal power-up's two hold pairs 0.51 ps apart, over the bench's 0.5 ps. The first two cycles
after the pump's enable took -5.0 and -13.0 aC against -16.2 and -15.6 aC in the next two, so the
first pair still held the enable's transient (at tt only the first cycle did, -12.4 against
-16.3 aC). The hold now runs three pairs and the drift is read on the last two.

Dump follower offset on the matched bias
----------------------------------------
On the matched line the ss_hot loop bench stopped before its loop transient, because the dump node
sat 7.1 mV from ``vctrl`` at the pump's enable (16 ns) against the bench's 5 mV. A longer settle
could not cure it. The bench's power-up deck at ss_hot, run on to 40 ns with the pump held off,
showed the dump node 6.2 mV below ``vctrl`` at 16 ns and 5.0 to 5.2 mV below it from 24 ns on, so
the follower had settled onto its own offset. The pump bench's deck at ss_hot with the pump
disabled (operating points over ``vctrl``) gave that offset as -5.1 mV at 0.33 V and -5.5 mV at
0.35 V at 8.2 uA, the pump current of the smaller pump mirror, against -4.1 and -4.5 mV at the
former 10.2 uA and -2.5 mV at 20 uA. At tt and ff_cold it is about -1.2 and -1.0 mV. The follower's
preamplifier tails ran at Icp/8, so the offset grew as the pump current fell. Tails at Icp/4 (2
fins) bring the offset to -3.4 mV at 0.35 V at ss_hot and move it by under 0.1 mV at tt and
ff_cold, and a larger second-stage tail alone gave only -4.8 mV. The pump is now enabled at 20 ns
at ss_hot, and the power-up run itself fails when the dump node is more than 5 mV from ``vctrl`` at
its end, before the loop transient is spent.

Spur record read before the line settled
----------------------------------------
On the matched line the spur bench at ss_hot failed its own check, because a tap edge moved by 0.41
ps between periods of the record against 0.1 ps. A 12-period record deck of seed 1 at ss_hot showed
why. ``vbn`` and ``vbp`` move by 3 mV as the line starts to switch and are steady from the third
period on, but the tap edges moved by 2.1 to 2.9 ps from the second period to the third, 0.2 to
0.33 ps from the third to the fourth and under 0.02 ps after that. The last tap's edge of the third
reference edge lies inside a record that starts after three periods. The record now starts after
four.

Spur deck stopped on the reference driver at tt
-----------------------------------------------
On the matched line the tt spur bench stopped at seed 1 on "timestep too small" at the reference
driver's ``ref_b`` at 4.96 ns, with gmin stepping and with source stepping. The line decks at
ff_cold meet the same stop and run at 2 ps, so a record deck that stops with both starts at the
corner's step ran once more at 2 ps with source stepping. With the longer warm-up, seed 1 then
stopped at 7.46 ns after its gmin start and ran with source stepping. Seed 11's second record
stopped at 6.84 ns on ``ref_b`` after its gmin start, and its source stepping found no operating
point, at 5 ps and at 2 ps alike, which stopped the run. The 2 ps retry now tries both starts,
and with it the tt run ended whole. Seed 11's record ran from the 2 ps gmin start and one of seed
7's records from the 2 ps source-stepping start.

Period spread at ss_hot on the matched line
-------------------------------------------
With the matched line the loop bench at ss_hot ran whole and met every row but the period spread,
which read 9.16 ps against 6 ps (five output periods of 245.5, 254.7, 246.8, 252.7 and 250.3 ps).
The same pattern, short and long in turn, stands at tt (5.50 ps) and ff_cold (4.72 ps), against
1.29 ps at tt on the cf476ce sizes. It comes from the line itself and not from the loop. The spur
bench's nominal record at ss_hot, with ``vctrl`` held and no detector or pump, gives rising stage
delays of 246.8, 252.6, 246.3, 251.5 and 248.7 ps and output periods of 245.6 to 252.5 ps, although
the five stages and taps are alike.

The cause is the bias lines. Every switching edge kicks ``vbn`` and ``vbp`` through the gates of
the 4 x 64-fin starving stacks (11.3 and 9.4 mV peak to peak at ss_hot, band 0, 0.331 V), and the
seven stages of the line (stage 0, the five taps' stages and the dummy) meet that ripple at
alternate phases. The same line deck with ``vbn`` and ``vbp`` held by sources at their mean
voltages gives tap spacings of 249.6 to 250.1 ps rising, against 245.7 to 251.7 ps from the bias
block. Capacitors from ``vbn`` to vss and ``vbp`` to vdd cut the rising spread as follows (one
line deck at ss_hot each, nominal devices):

.. list-table::
   :header-rows: 1

   * - Capacitor on each line
     - Ripple on vbn (mV)
     - Tap spacings, rising (ps)
     - Tap spacings, falling (ps)
   * - none
     - 11.3
     - 245.7 to 251.7
     - 244.1 to 252.4
   * - 0.25 pF
     - 5.0
     - 248.2 to 251.0
     - 246.8 to 251.5
   * - 0.4 pF
     - 3.7
     - 248.8 to 250.7
     - 248.2 to 251.0
   * - 1 pF
     - 2.4
     - 249.4 to 250.7
     - 248.9 to 250.1
   * - 2 pF
     - 1.5
     - 249.7 to 250.5
     - 249.4 to 249.7

Each line now carries 0.4 pF. The bias-line step of the matching bench (``CORNER=ss_hot python3
benches/matching.py bias``) then gives a pole of 261 MHz on ``vbn`` and 520 MHz on ``vbp``, so
``vbn`` lies under the 300 MHz of the Matching budget. With 0.3 pF on ``vbn`` and 0.6 pF on
``vbp`` the poles were 241 and 389 MHz, because ``vbn`` is mirrored from ``vbp`` and carries
both poles. A larger diode current would raise both poles, and has not been tried.

Override case on the matched line
---------------------------------
With the model defaults regenerated at tt on the matched line, the logic bench failed one case,
``override_rail_fail``. The case forced band 0 at 800 MHz to put ``vctrl`` on a rail, but band 0
of the matched line spans 635 to 1716 ps at tt, so the loop locked on it at 0.317 V and no
``cal_fail`` came. The case now forces band 31 (2008 ps at the top of the window), and
``cal_fail`` comes 0.68 us after the enable.

Tuning staircase stalled at tt
------------------------------
On the matched line the tt tuning plot (``doc/plots/plots.py --no-lock --corner tt``) stopped at
band 28. ngspice completed the staircase deck, but its record repeats one time point four times at
18.88 ns, and the record check rejects a time that does not increase. The times are equal to 13
digits (``set numdgt=12``), so the repeat is in ngspice's own time points and not in the printing.
The same deck at 2 ps repeated a time point at 26.34 ns, so a retry at 2 ps was not kept. The
ss_hot plot was made on the matched line (58.3 CPU-minutes), and the tt and ff_cold plots still
show the former sizes.

Replica servo ringing under mismatch
------------------------------------
With the pump idle (``up`` and ``dn`` low) and ``vctrl`` held at 0.35 V, a 5 mV step of ``vctrl``
left some mismatch seeds swinging for good. On the pump of b8d9b1f the swing from 80 to 100 ns
after the step reached 30.9 mV peak to peak on ``rep`` and 6.2 mV on ``dump`` at tt (seed 9, a
period of 4.1 ns, with seeds 7 and 18 also swinging), 12.3 mV at ss_hot (seed 9 alone) and
40.2 mV at ff_cold (seeds 7, 9, 15 and 18), against 0.5 mV (pump bench, ``--stability``).

Each loop was then opened at its amplifier's input for an ``.ac`` of its return ratio (pump
bench, ``--margins 7 9 15 18``). The follower kept 41 to 67 degrees of phase margin on every seed
at every corner. The servo had 46 degrees with nominal devices at tt, but -16 and -2 degrees on
seeds 7 and 18, because its unity-gain frequency had moved from 218 MHz to 576 and 498 MHz. On
seed 9 its loop had turned positive at low frequency (a margin read as 220 degrees). Every
ringing seed had a negative or inverted servo margin at its corner, and the swing on ``dump`` is
the servo's, carried to the dump node by the main source on ``vbp``.

The cause was the servo preamplifier's cross-coupled loads, 1-fin devices against 2-fin diodes
for a positive feedback ratio of one half. In weak inversion the 25 mV threshold sigma of a
1-fin device moves its current by about a factor of two, so on some seeds the ratio came near
one. The preamplifier's gain then rose by up to 16 dB, the loop crossed unity beyond its output
pole, and on seed 9 the pair passed its latching point.

The servo's loads are now plain 3-fin diodes, the fins of the former diode and cross device, so the
x nodes rest where they did. The servo's gain falls by about 9 dB with nominal devices. A seed's
servo input pairs, fold and loads take the same draws as before (the loads scaled to their new
size), but its servo second stage and follower take new ones, because the servo has two devices
fewer. The servo's margin on seeds 7, 9, 15 and 18 is 66 to 75 degrees at tt, 68 to 75 at ss_hot
and 63 to 76 at ff_cold (74, 74 and 73 degrees nominal), and every seed settles at every corner
(pump guide, Stability). The diode loads cost DC match at the top of the window. At ss_hot, 60 uA
and vdd - 0.15 V the source-sink mismatch grows from -1.05 to -2.23 %, over the bench's 1.5 %, and
four residuals lie over their check against two before (pump bench at ss_hot on b8d9b1f and
b331efa). The stability fix stands, and the servo's error at the top of the window is open. A PMOS
source on ``vbpt`` beside each diode (four 1-fin devices in series, about Icp/16), which raises the
preamplifier's gain without positive feedback, left that error at -4.35 mV against -4.36 mV with
the diodes alone (one operating point at ss_hot, 60 uA and vdd - 0.15 V) and brought seed 9's servo
margin at ff_cold down to 20 degrees (pump bench, ``--margins``, on a netlist with the sources
added), so it was not kept. The error there is therefore not set by the preamplifier's small-signal
gain alone, and its cause is still to be found.

Line decks stopped by source stepping on the bias-line capacitors
-----------------------------------------------------------------
With 0.4 pF on each bias line, two line decks at ss_hot no longer found their operating point by
source stepping in the whole run of ce07c42: the line bench's band 1 at 0.150 V met a singular
matrix at a detector receiver's drain, and the loop bench's model part stopped at band 0 and
0.241 V with "source stepping failed". The line bench then stopped, and the ss_hot rows of range
and model agreement had no figure. Both decks complete with gmin stepping. Every line deck built by
the line bench's ``measure`` (line, loop, model and ripple benches) now falls back on a gmin-stepping
start where source stepping fails, through the seed runner's starts.

Line decks at a 10 ps step
--------------------------
To cut the CPU of the sixteen line decks that give the model's parameters, they were run at a
10 ps maximum step at tt, against the corner's 5 ps. Band 0 at 0.150 V gave a stage delay within
0.01 ps of the 5 ps deck of the CI run of 183cab3 in 4.7 CPU-seconds, but band 0 at 0.200 V stopped
with "timestep too small" on the reference driver's node ``ref_b`` at 1.735 ns, and its
gmin-stepping start at 1.395 ns, both while the edge ran down the line with the reference quiet.
The line decks keep the corner's step.

Loop deck at 3 ps at ff_cold
----------------------------
The ff_cold loop deck was run at a 3 ps maximum step in place of the corner's 2 ps (loop bench
of 4dcf22b, beside the 2 ps run of c2205be on the same machine). The power-up and the loop ran
through, at 17.0 CPU-seconds a cycle against 27.2. Lock, the step's first error and the power
stayed within 0.2 %, but the fraction of the error removed a cycle after the step rose from 0.364
to 0.390 and on the short side fell from 0.324 to 0.317, the static error moved by +0.055 ps and
the period spread by -0.027 ps. ``bw_mhz`` rose from 58.7 to 64.3 MHz, over the row's 64 MHz, and
the model's distance from the transistors' settling from 16.3 to 25.2 %, over 20 %. The step
size therefore moves the loop's gain at ff_cold by more than the loop's own noise, and the loop
keeps the corner's 2 ps step. The change was reverted.

Offset reads shortened at the start or cut to one cycle
-------------------------------------------------------
To cut the offset bench's CPU, its read decks were started 0.3 ns before the first edge instead of
0.7 ns (partial tt run of 46a9b7c, seeds 0 to 9). A read then took 7 % fewer time points, and at
code 8 the pair's charge stayed within 0.4 aC of the old decks. At the other codes it moved by up
to 4 aC (seed 9 at code 6, +1.23 aC a cycle against -1.11 aC at nearly the same skew), and seed
9's error after the trim moved by -0.25 ps. The likely cause is that at a code other than 8 the
trim legs start from guessed voltages, and the shorter quiet start leaves them less time to settle
before the first pump pulse. The reads start 0.7 ns before the first edge again.

Reading the walk's codes one after the other in one deck, or a read of one cycle after its start
cycle, was measured first and not built. After a code change within a deck the charge took two
cycles to settle (6 to 15 aC off in the first cycle, seeds 12 and 16 at tt), and the first cycle
of a pair lies up to 0.29 ps from the pair's zero (the 96 read decks of the 183cab3 tt run), which
is nearly all of the 0.3 ps that a change may move a seed.

Spur bench cost cuts that did not hold
--------------------------------------
The spur bench took 40.5 CPU-minutes at tt and 39.1 at ss_hot in the whole CI run of 183cab3,
against 15. Three of the cuts tried on it did not hold as first made.

A record after three warm-up periods instead of four was read on that run's own record decks
(tt and ss_hot, every seed's final record). A tap edge then moved by up to 0.25 ps at tt and
0.40 ps at ss_hot between the record's periods, over the bench's 0.1 ps settling check, so the
warm-up stays at four periods. Only the record's length was cut, from four periods to two.

The first version of the span curve, which sets each seed's first record, scaled the nominal curve
by the seed's own short span, and it took its lowest point from the nominal line's gain deck at
30 mV below mid-supply. That deck ends before the second reference edge reaches ``n5`` on a line
of 1.31 ns, so its span was the first edge's, about 3.5 ps shorter than a second edge's, and the
quadratic through it was bent. On the tt run of that version (not committed) the first record
landed within 0.3 ps of the target on 11 of 21 seeds. Every seed whose line was longer than the
target landed 0.6 to 2.4 ps short of it, about 5 % of its distance, and needed a second record.
The curve now comes from its own decks, which run until the second edge has passed the line, and
a seed's curve is the nominal one moved along ``vctrl``. Those decks were first placed 15 mV
either side of the nominal lock guess. At tt the lower one (0.3198 V) stopped the bench, because
gmin stepping met a singular matrix at the bias block's ``nmpc3`` and source stepping failed, at
5 ps and at 2 ps alike. The curve decks now run at the gain decks' own voltages (mid-supply and
30 mV below it), whose operating points converge at tt and ss_hot.

In the same run seed 13 gave -44.01 dBc against -42.97 dBc in 183cab3, a move of 1.04 dB, while
the mean moved by 0.007 dB and every other seed by at most 0.67 dB. Its record's span lay
0.17 ps from where the 183cab3 record's did, both inside the bench's 0.3 ps tolerance. The
records of 183cab3 give seed 13 -35.1 dBc at 1.57 ps above its target and -43.0 dBc at 0.11 ps,
and seed 10 -50.6 dBc at 0.52 ps below it and -61.9 dBc at 0.03 ps. A seed near -40 dBc therefore
moves by about 1 dB within the tolerance alone, whatever the bench's cost. The nominal line
moves more: -46.2 dBc on the 2 ps record of 183cab3 and -40.1 dBc on a 5 ps record whose span lay
0.12 ps away. The mean, which the row judges, moved by 0.007 dB.

The committed bench (43920b8) did the same at tt: the mean moved by -0.02 dB, every seed above
-40 dBc by at most 0.35 dB, and seeds 10 and 13 by 6.2 and 1.7 dB, with spans 0.18 and 0.38 ps
from those of 183cab3's records. Those two seeds therefore miss the 1 dB that a change of the
bench may move a seed. A tighter span tolerance would hold them closer at the cost of more records
a seed, and it has not been tried. At ss_hot the same bench moved the mean by -0.02 dB and every
seed by at most 0.19 dB.

Model settling at ss_hot with the pump code at 10
-------------------------------------------------
The first pump code table gave band 0 code 10 (1.73 times the former pump current), chosen from
the loop bench's gains of the whole CI run of 183cab3 (0.133 on the short side and 0.141 on the
long side at ss_hot) to bring K near 0.24. The loop bench at ss_hot on fa7ba45 met every loop row
with K of 0.244 and 0.276 (41.4 MHz), but the model settled in 11.02 ns after the period step
against the transistors' 8.05 ns, so ``model_agreement`` read 36.9 % against 20 %. The model's
gain at that point was 0.216, so the transistors' gain on the long side exceeded the model's by
28 %, against 14 % at code 4.

The pump itself follows its DC current. A deck of the bias block and the pump at ss_hot with
``vctrl`` held at 0.333 V and ``up`` pulses 20 ps longer or shorter than ``dn`` (bench inverters,
12 cycles at 800 MHz) gave an incremental current of 8.20 and 8.31 uA at code 4 against the DC
8.23 and 8.26 uA, and 14.33 uA at code 10 against 14.22 uA. The excess gain therefore lies outside
the pump. In the loop record the error removed a cycle rises from 0.10 in the first cycle after
the step to about 0.32 below 3 ps of error, where the model holds 0.22 from the second cycle on.
Its cause is not found. Band 0 now takes code 5, under band 1's code 6, because a smaller gain
leaves less of that excess in the settling. On 0fa3d96 the ss_hot loop gives 0.151 and 0.162
(22.6 MHz) with the model's settling 19.6 % off, so every loop row is met there, but K stays under
the architecture's 0.17 at ss_hot.

Pump residual at the top of the window at a band code's current
----------------------------------------------------------------
The pump bench at tt with ``--icp 11.8``, the current of band 1's code 6 at the 800 MHz lock
point, holds the source-sink match within 0.08 % at 0.15 V, 0.35 V and vdd - 0.15 V and every
mismatch seed's idle pump settles (worst swing 0.0008 mV on ``rep``), but the pulsed residual at
vdd - 0.15 V is -2.66 ps against its check of 1.49 ps (-1.28 ps at 0.35 V, 0.05 ps at 0.15 V).
The residual charge at that point changes little with the current, so in picoseconds it grows as
the current falls (-6.84 ps at 5 uA and -0.34 ps at 60 uA in the same run). At tt the pump
carries about 21 uA at code 6 at vdd - 0.15 V, so the judged pairing of 11.8 uA with the top of
the window does not occur in the loop. The residual at the top of the window is the pump's open
item of residuals, whose cause is not found, and it is not fixed here.

At ``--icp 4.8``, the tt current of code 0, the lowest code in use, the match stays within
0.15 % and every seed settles (worst swing 0.24 mV on ``rep``, seed 4, against 0.5 mV), but the
residual is -2.13 ps at 0.35 V, -7.11 ps at vdd - 0.15 V and -2.53 ps with the skewed drive,
each against 1.49 ps. Code 0 is given only to bands 11 and up, which only ff_cold reaches in the
reference range, where it carries 6.4 uA at 640 MHz. The pump bench has not been run at ff_cold
or at ss_hot at these currents.

Ripple hold at tt not settled after the pump's enable
-----------------------------------------------------
The ripple bench at tt and 800 MHz (bench of 1eb8343) held the loop 22 cycles, four time constants
from its gain run's K of 0.173, and failed its drift check with +3.24 ps over the last 16 held
cycles against 0.5 ps. The held error first falls from -2.2 to -3.3 ps over four cycles after the
pump's enable and only then settles, so the enable transient outlasts a hold counted from the
loop's own K. The fix is a hold counted from the end of that transient, or a longer hold at tt,
and the run is to be made again with it.

Dump follower late at ff_cold after the power-up cut
----------------------------------------------------
In the whole CI run of ec6f86f the loop bench stopped at ff_cold before its loop run, with the dump
node 11.9 mV from ``vctrl`` at the end of the power-up run. The power-up run had been cut to
three quarters of the pump's enable (7.5 of 10 ns), which held on the code-4 pump. The pump code
of band 5 is 2, and the follower's tails scale with the pump current, so the follower settles
later. The power-up run again ends at the pump's enable, where the loop bench of fa7ba45 found the
follower within the 5 mV check on code 2.

Spur seed without an operating point on the pump-coded bias
-----------------------------------------------------------
In the same run the spur bench stopped at tt on seed 15, whose span deck failed every start:
gmin stepping met a singular matrix (at the drain of the fixed pump mirror leg ``Mpc4``), and
source stepping stopped on the time step at the reference driver's node ``in``. The pump code's
legs added devices to the bias block, so every seed after them draws other offsets. The same deck
ran through with no warning once ``ref_b`` and ``in`` were set by ``.nodeset`` to their levels at
time zero. That start now follows the gmin and source-stepping starts.

Loop bench at ff_cold: too few lock cycles before the step
----------------------------------------------------------
In the whole CI run of 4199a58 the loop bench failed at ff_cold: the phase held from 20.4 ns, but
the logic's lock, 32 cycles with the window high and the taps at 0011, never came before the
period step. The step had been moved from cycle 54 to 50 on the margins of the code-4 loop, and
the pump code of band 5 (2) takes K from 0.32 to 0.22, so the window first read high at 22.9 ns
and stayed high for only 32 cycles. The loop itself was sound: the error settled at +0.58 ps,
``inwin`` was high and ``tq`` read 0011 in every cycle from then to the step. The step now comes
at cycle 56.

Ripple hold: the drift cycles inside the settling
-------------------------------------------------
In the whole CI run of 4199a58 the ripple bench failed its drift check at ss_hot with +0.84 ps
against 0.5 ps, while its rows read 9.61 ps and a window share of 1.00. With the pump code of
band 2 the gain run gave K = 0.185, so four time constants came to 20 cycles, and the 16 drift
cycles began only four cycles after the pump's enable. The held error rose from -2.35 ps at the
enable to +0.90 ps about 13 cycles later and then held within 0.01 ps. The drift cycles now follow
the four time constants (36 held cycles at that K). On the line scaled by six (26878db) the
bench at ss_hot held 43 cycles at K = 0.139, the error settled about 22 cycles after the enable,
and the drift check passed with +0.015 ps.

Offset deck: gates in place of the tap samplers' clocks
-------------------------------------------------------
The first offset deck without the guard put gates of the tap samplers' clock devices on ``c0s``
and ``c0w``, with drain and source on their bulk, in place of the four samplers. Its nominal
zero-charge skew at tt came out +0.15 ps from the whole detector's (+0.51 against +0.36 ps in the
benches' power-up deck). Start-up decks that put each part back in turn traced the move to those
gates alone (+0.13 ps), while the guard's outputs held through 1 kOhm and gates in place of the
divider's clock moved it by under 0.03 ps. A TSPC clock input's charge depends on the flop's
internal nodes, which a bare gate does not have, and ``c0s`` and ``c0w`` hang on the t0 receiver
that also clocks the PFD. The deck now holds the real tap samplers (``dll_sample``) with t1 to t4
at the lock pattern, as the whole detector did, at 504 MOS against 450.

PD bench stops on ``guard_en`` at tt
------------------------------------
``make pd CORNER=tt`` stopped in all three decks with "timestep too small" naming ``guard_en``
(cases at 3.68 ns, sweep at 18.28 ns, fine at 23.28 ns). The cases deck written from the
single-cell detector of c75cf40 stops at the same 3.68 ns on the same node, so the stop is older
than the split into leaf blocks. The bench had last passed on the netlists of 14a95a0, before the
pump's resize and sink trim. ``guard_en`` is a static input through 1 kOhm with only ``cwire`` on
it, and it feeds the gates of both output AOIs. The cause is not found. The same three decks of
the split detector ran through at a 4 ps maximum step and passed every check of the bench, so a
stopped deck now runs again at 4 ps and then at 2 ps, as the seeded decks do. ``make pd`` has not
been run whole since that change.

Random jitter estimate read from step noise
-------------------------------------------
The model bench at c75cf40 gave a random jitter estimate of 3.73 ps at tt (line 3.09 ps, combiner
and buffer 1.93 ps), 1.77 ps at ss_hot and 1.39 ps at ff_cold. Its kick transients ran at a 4 ps
maximum step at tt and ss_hot, as long as the kick itself, and one shift read at that step carried
0.40 ps of step noise at tt, as much as most tap, combiner and buffer kicks move ``clk_out``. That
noise enters every squared sensitivity, so the figure and the phase noise plot by source were
mostly step noise, and they named the combiner and buffer as a large source. At a 1 ps step the
same bench gives 1.44 ps at tt (line 1.18 ps, combiner and buffer 0.28 ps) with a repeat error of
0.031 ps (``signoff sim`` at 37d9362), and 0.5 ps changes the figure by 0.5 %. The kick runs now
take a 1 ps maximum step at every corner, and the bench fails when the repeat error exceeds a
tenth of the smallest kick shift (Random jitter estimate, Step and repeat error).

Below 1 ps the repeat error stays at the timing noise of an edge that no kick reaches (0.031 ps
at 1 ps and at 0.5 ps at tt), so a finer step does not help where the shifts are small. At ss_hot
the tap kicks' largest shift was 0.241 ps against a repeat error of 0.041 ps (``signoff sim`` at
fc2f0ef). Larger tap charges (0.07 fC on ``tap_a``, 0.1 fC on the tap outputs) took it to
0.311 ps against 0.045 ps (692d5e2), and the bench still fails there. Comparing the two runs,
several tap kicks far from their node's crossing kept shifts of 0.05 to 0.24 ps that did not
change with their charge, so those shifts come from other kicks in the same cycle and not from
the tap kick. The rule stands, so the model bench fails at ss_hot.

Output buffer duty tied to one common mode
------------------------------------------
The loop runs of c75cf40 gave ``clk_out`` a duty cycle of 52.7 % at tt, 50.2 % at ss_hot and
56.1 % at ff_cold, and the spur bench 43.3 to 60.6 % over its 20 seeds. With the 51 % reference
these are circuit shares of about -2.3, -4.8 and +1.1 %. The buffer was a single-ended
complementary amplifier whose P side, three times its N side, placed its output on the next
inverter's threshold at one input common mode (about 0.49 V). The combiner's common mode moves
with the corner and with each seed's tail currents, and the crossing point moved with it. The
buffer is now AC-coupled on both sides into inverters that bias themselves at
their own trip point through a feedback resistor, with a weak cross-coupled pair between the two
sides. In the first version of it the 12-fin output stage rose 5 ps slower than it fell into
20 fF and an INVx4 at ss_hot and took 2 % off the duty (48.0 %). The output stage now has
24 fins.

Dummy output stage stops the loop deck
--------------------------------------
The first tt loop run on the AC-coupled buffer stopped in its power-up deck with "timestep too
small" at 3.34 ns, naming the reference driver's node ``ref_b``. The same deck with the former
buffer, or with the buffer's dummy output stage given a load, ran through. The dummy's
24-fin inverter drove a net with only its wire load, the kind of nearly bare FinFET output that
stalls the time step (see above). The dummy output now carries 20 fF, as ``clk_out`` does, which
also gives its input the Miller load of the real output stage.

Own share of the duty cycle on the AC-coupled buffer
----------------------------------------------------
The loop run of 15028a6 at tt gave ``duty_pct`` 52.74 % with the reference at 51.00 %, so
``duty_own_pct`` read 47.73 %, near the 3 % target, while the output buffer bench gives the
combiner and buffer 50.14 % with taps at 50 %. The coupled buffer passes only about half of a
duty error (taps at 51 % move ``clk_out`` by 2.5 to 3.1 % instead of 5 %), and the own share
took the reference's part at its full five times. The loop bench now measures the part. It runs
the combiner and buffer behind tap buffers fed with ideal edges, at the reference's measured duty
and at 50 %, and takes the difference of the two ``clk_out`` duty cycles. The loop run of 8f46c4e
at tt gives a part of 2.66 % against the 5.02 % of five times the reference's error, and an own
share of 50.09 %.

Line scaled by four misses the spacing budget
---------------------------------------------
With every stage device, the tap input inverter, the bank and the bias scaled by four (diodes at
4.5 times a stage's current), the matching bench at ss_hot gave a sigma of the tap spacing's rise
minus fall of 1.34 % of td against 1.3 % (``CORNER=ss_hot python3 benches/matching.py`` on the
netlists of 1d1c683 with that scaling, schematic). Each share falls only as the square root of
the area, and the tap's output devices, which drive the combiner, kept their size, so a factor of
four left no margin. Scaled by five (32b9688), the same bench gave 1.20 % at ss_hot but 1.31 %
at tt (band 2, each edge 0.81 and 0.82 %), so the budget, which holds at every corner, was
still missed. The line and bias are now scaled by six.

Matching bench at ff_cold: seeds without an operating point
-----------------------------------------------------------
On the line scaled by six (36a98c2 with the bench of 02ea93f), ``CORNER=ff_cold python3
benches/matching.py`` stopped on seed 2, whose record deck failed every start: gmin stepping met a
singular matrix at the N bias diode's internal node (``xbias.nmnd2``), and source stepping and the
nodeset starts stopped on the time step at the reference driver's ``ref_b`` at the initial time
point. Of seeds 1 to 7 only seed 1 ran from gmin stepping, and seeds 3, 5 and 7 had also failed
three starts when the bench stopped, so the seeded ff_cold figures are not measured yet. The
nominal record ran from source stepping. A start that holds the whole bias block's node voltages
from the nominal record is the next thing to try.

Rising and falling stage delays apart at ff_cold
------------------------------------------------
The same run's nominal record (band 5, ``vctrl`` 0.3602 V) gave rising and falling stage delays
of 248.43 and 250.46 ps, 2.0 ps apart against the 1 ps of the budget, while ss_hot gave 248.37
and 247.42 ps (the rising delay the slower) and tt 248.59 and 249.02 ps. The stage output carries
the tap input and the middle node does not, so the two delays are equal only where the N and P
transitions take the same time, and the N diode's ratio (11/12 of the P diode) sets that at one
corner only. The two ends differ in sign, by 3 ps in all, so no diode ratio meets both. The fix
is a middle node loaded as the output is, or a tap input that loads both nodes alike, and it is
not made yet.

Offset method: replayed edge short of the rail on the scaled line
-----------------------------------------------------------------
On the line scaled by six (e416576) the spur bench at ss_hot stopped in its nominal static error
with "the rise edge at 3.3304e-08 s does not span the swing". The offset method replays the
stage's own edges into the t0 and t5 tap inputs through 1 kOhm, and ``n0`` now carries six times
the gate load, so the replayed edge reached only 0.653 V of 0.665 V before the next one, short of
the 98 % that the slew check reads. The resistance is now a sixth, 167 Ohm, which keeps the RC of
the node as it was on the line of c75cf40.

Loop gain under the floor at ss_hot on the scaled line
-------------------------------------------------------
On the line scaled by six (26878db) the loop bench at ss_hot gave K 0.139 on the short side and
0.147 on the long side at band 0's pump code 5, so the bandwidth (20.3 MHz) met the 20 MHz row
by only 1 % and the short side lay under the design's floor of 0.145. The scaled line gives a lower gain at
the same pump code, as the matching bench's estimate of 0.120 had shown. Band 0 now takes code 6,
which gave K 0.155 and 0.167 with the model 15.9 % from the transistors. Code 7 gave K 0.171 and
0.186 but the model 18.2 % off, too close to the 20 % row.

Loop bench too short after the step at ff_cold
----------------------------------------------
On the same line the loop bench at ff_cold (band 5, code 2) stopped with "error never falls to
10 % of its initial 2.45178e-11". The gain after the step had fallen to about 0.24 from the 0.26
of the former line, so 10 cycles after the step left the error at 11.7 % of its first value.
The run now holds 13 cycles after the step at ff_cold.

Kick shifts read against a buffer still settling
------------------------------------------------
On the scaled line, with the AC-coupled output buffer, the model bench at 0dea8af gave a kick
repeat error of 0.715 ps at tt against a smallest class shift of 0.873 ps (read again from that
run's kick and steady transients), and twice the charge often moved an output edge the other way.
The bench read every shift against one cycle of a short run without kicks, repeated. The line
repeats from the fourth cycle, but the buffer's coupled inputs settle through their 200 kOhm
feedback resistors over some 10 ns (the mean of ``gp`` fell from 348 mV in the fourth cycle to
335 mV in the eighth at tt), so ``clk_out`` edges drifted by 1 to 2 ps against the repeated cycle.
The run without kicks is now as long as the kick run and every shift is read against it. This
costs about 3 CPU-minutes a corner.

Buffer noise decks with a free side
-----------------------------------
In the same runs the held-node noise deck of ``clk_out`` returned a zero density at tt, because it
held ``xbf.out``, the subcircuit's own name for a port, which ngspice makes a new, unconnected
node. The deck of ``xp`` found no operating point at ss_hot ("timestep too small" in the
operating point), with the other side's self-biased inverters left at their trip point. The decks
now hold the outer net of the port and force the inputs of both sides to opposite rails.

Kick decks at the reference's edges
-----------------------------------
Line decks of the kick runs on the scaled line repeat a time point at several reference edges to
the printed precision (from 9.5 ns on, at tt and ss_hot), which the wave reader rejected, so the
kick runs now keep the last row of such a repeat. One calibration deck of 15 cycles, with one kick
on each node at its crossing, stopped at tt with "timestep too small" on ``vref#branch`` at the
reference's falling edge at 8.24 ns, with no kick near it. At 4281ed9 the 17.5-cycle run without
kicks stopped the same way in the model bench at tt (13.85 ns) and ss_hot (8.24 ns), and ``minbreak``
at 1e-14 and 1e-13 on that ss_hot deck stopped at the same time. The same length of run with kicks
ran through at both corners at 0dea8af. The cause is not found, and the bench gives no estimate on
the scaled line until the run without kicks runs through.

Noise runs stopped at their operating point on the scaled line
---------------------------------------------------------------
On the line scaled by six the model bench stopped at ss_hot and ff_cold in the steady run without
kicks, because gmin stepping met a singular matrix at the pump mirror's legs on its way and the
run function rejects every such line, although the stepping then completed. At tt the buffer's
held noise decks found no point by source stepping, with or without a smaller gmin. A run whose
gmin stepping completed now passes the singular matrices that it went past, and only those
(tests in ``tests/test_spice_log.py``), and the kick and zero runs take the same start. The
model bench then ran at every corner on 86f64d1.

Lock on a batch that ends on misses
-----------------------------------
In the logic bench on 1861685 with the lock detector of 8b7aeb6, a reference step from 800 to
640 MHz three to six samples before the end of the fourth good batch (``lock_step_batch_end``)
left that batch at 12 to 14 of 16, with its last one to three samples missed or a single good
sample after the misses, and the detector declared lock at its end. The count of good samples in
a batch cannot tell where its misses lie. With the typical model parameters the loop had the
error back at 2.68 ps or less when ``locked`` rose, so the model's assertion did not fire, but the
sixth design review (R6-7) reports 28 ps in the same situation. Lock now also needs three good
samples in a row at or after the end of the fourth batch, so a batch that ends on misses waits
for the loop to settle.

Binary sink trim with its largest leg at the middle code
--------------------------------------------------------
A 7-bit binary sink trim (legs of Icp/128 to Icp/2 on the sink, base sink at 0.5 Icp, middle code
64 with only the Icp/2 leg on, at 08fa987) gave the offset bench at ss_hot a nominal step of
0.69 ps a code, but seed 1 read -2.30 ps at code 60, -0.12 ps at code 63 and +2.98 ps at code 64,
so the step from 63 to 64 was 3.1 ps against 0.62 ps a code nominal, and its walk stopped at
code 64 with +2.98 ps (the run was stopped after two seeds). At code 64 the Icp/2 leg replaces
the six smaller ones, and its mismatch against theirs (about four codes of sigma from 1 to 16-fin
stacks of eight) falls at the middle code, where the walks of most seeds end. Fix: the trim is
sign-magnitude. Code 64 switches no leg, codes above it switch legs onto the sink and codes below
it the same legs onto the replica sink, so near the middle only the small legs switch.

Trim travel of twelve coarse steps walked the error out of the window
----------------------------------------------------------------------
With the 7-bit trim's travel at twelve coarse steps of four codes, the logic bench's
``trim_sampler_10`` (centre sampler 10 ps late, no pump error) stepped the code from 64 up to 88
on early batches, and the sixth step put the error at 10.36 ps, outside the model's 10 ps window,
before the undo took it back to code 84 (8.64 ps), so the case failed on the error while locked.
This is the failure that first bounded the travel (trim walked the error out of the window). A
coarse step of 1.72 ps at tt leaves room for five. Fix: a travel of five coarse steps, 20 codes
(8.6 ps at tt in the model, 13 ps at ss_hot in the offset bench). ``trim_seed_12`` also counted
three steps a band under ``window_edge`` (64 to 60, one code back to 61 at the first reversal and
back to 60 at the second) against its two, which the single-code steps of the new walk add, so
the case now allows three.

Sized detector stops the time step: the charge tolerance
--------------------------------------------------------
The detector sized for matching (8 to 16-fin paths, drivers within about twice their load) stopped
the PD bench's decks at tt at the 5 ps step with "timestep too small" naming ``guard_en``, a few
picoseconds after the first t0 edge, and so did variants with 0.5 fF on every internal net, with
the first-cut flops, samplers or output gates put back one at a time, and with ``guard_en`` tied
to its source. The stop moved with every change but never went away, which pointed away from one
stiff node. A detector node holds a few hundred aC, and ngspice's default charge tolerance is
10 fC, so the truncation error never limits the step and every edge is taken at the maximum step
alone. With ``chgtol=1e-16``, as the offset bench already used, the same cases deck ran through at
5 ps in the same 145 s as the first-cut detector without it. The PD bench, the model bench's PD
deck and the loop deck now set that tolerance. Without it the tt loop's power-up deck stopped at
0.96 and 3.58 ns on the reference driver's node ``ref_b`` at 4 ps, in step with the PFD reset.
With it the tt loop bench ran through on 89b6c61 in 26.2 CPU-minutes, against 19.5 before,
because the loop deck now takes about 18 CPU-seconds a cycle.

PD bench's time grid ahead of the taps
--------------------------------------
The PD bench's time grid ran from 20 ps before to 70 ps after each source edge, but on the scaled
line the tap buffer puts t0 66 ps after the source edge at tt, so the grid ended where the tap
edges began and the detector switched at the maximum step. The grid now runs from 30 to 150 ps
after each source edge.

Sampler thresholds moved with the sized drivers
-----------------------------------------------
With the samplers' clock on a 16-fin driver (a fan-out of 3.3 against the first cut's 4) and 8-fin
inverter pairs, the seeded PD deck's nominal detector at tt read ``late`` at -3.8 ps and the window
from -8.1 to +3.8 ps: the faster clock edge shortened the time that t5 still reads through, and the
second pair, which drives one sampler, ran faster than the first, which drives a sampler and the
next pair. A 10-fin clock driver and a 1 fF dummy of the next pair's gate on ``wd4`` put ``late``
at 0.0 ps and the window at -8 to +6 ps at tt, -6 to +4 ps at ff_cold (2 ps sweep steps).

Line decks with the larger receiver
-----------------------------------
The line decks load each tap with the detector's receiver and a capacitor in place of its fan-out.
With the 12-fin receiver into the former 0.5 fF the tt line deck of band 16 found no operating
point by source stepping and stopped at 0.55 ns on ``ref_b`` after gmin stepping. The capacitor
now stands for the receiver's real fan-out, 72 fins of gate (about 4 fF).

Pump resized for the codes' currents moves the lock point
---------------------------------------------------------
The pump's switches and follower were sized for 60 uA, and at code 0's 4.8 uA the residual at
vdd - 0.15 V is -7.11 ps. The dump follower's 96 to 192-fin single devices run near zero gate
drive at a few uA, so its gain falls to 21 to 36 dB and it holds the dump node 2.7 mV (tt) to
7.5 mV (ss_hot) below ``vctrl``, and each millivolt moves about 5 aC into ``vctrl`` at a pulse. A
trial pump (d04d4a9) with equal 6-fin PMOS and 3-fin NMOS switches, their replica copies and a
stacked follower met the residual check at every used code's current at every corner. It changed
the pump's fixed charge a cycle from -13.7 to +5.3 aC, which moved the loop's lock point at tt
from +0.41 to -1.21 ps of static error, and the loop bench then missed the model's agreement
(26.4 % at tt, 20.7 % at ss_hot). Its follower also rang on two of 20 seeds at ff_cold, and its
3-fin NMOS switches failed the bench's 60 uA check at ss_hot. Follower diodes stacked three or four
high stopped gmin stepping at internal drain nodes. The trial was not adopted. The fix needs the
model to carry the detector's gain about its overlap first, a follower with more phase margin, and
a wider switch segment on the high pump code bits.

Kick shift of the tap outputs shrinks under the sized detector
--------------------------------------------------------------
In the whole CI run of be9c7fc the model bench at ss_hot failed its own repeat-error check: the
repeat error was 0.055 ps against a tenth of the smallest kick shift, 0.054 ps, the shift of
``tap_outb`` on the rise wave. The detector's 12-fin receivers load the tap outputs about four
times as much as before, so the charge that was sized for about 1 ps moved that edge 0.54 ps.
The tap outputs' charges are doubled (0.4 fC on ``tap_out``, 0.5 fC on ``tap_outb``). On 2293c99
the bench passes at every corner: repeat error 0.029, 0.066 and 0.021 ps against 0.043, 0.103 and
0.034 ps at tt, ss_hot and ff_cold, with the random jitter estimate unchanged (0.76, 0.98 and
0.73 ps).

MOS count reads a deck's title as a device
------------------------------------------
The CI run of e7ed768 stopped in ``make mos-decks``: the noise decks' title line begins with
"noise", which the count's pattern for MOS instances (M, or N once renamed for OSDI) took for a
device with too few terminals. A deck's first line is its title in SPICE, so the count now drops
it, with tests for a title that looks like a device and for an empty deck.

Pump bench stops on the trim legs' 1-fin stacks
-----------------------------------------------
On the 7-bit trim the pump bench at tt stopped in its DC deck on "singular matrix" at an internal
node of a trim leg's 32-high stack of 1-fin devices, although gmin stepping then completed. The
bench's runs now pass such a singular matrix, and only when gmin stepping completed past it, as
the offset and noise benches already did. ``make cp`` then passes at tt.
