Phase detector
==============

``dll_pd`` compares the rising edge of the last tap ``t5`` with the nearest rising edge of the
first tap ``t0`` and drives the charge pump switches. It also samples the taps for the control
logic, tells whether t5 lies within a window about t0, and forces the pump while the false-lock
guard is enabled. A separate block, ``dll_div``, divides t0 by 32 for the reference monitor. All
of them are built of own transistors: static master-slave flops with reset for the PFD and the two
slow divider stages, TSPC flops for the samplers and the fast divider stages, and static gates.

``dll_pd`` is a parent of three leaf blocks, so that a deck can hold the part that sets the
static phase error without the rest:

.. list-table::
   :header-rows: 1

   * - Block
     - File
     - Contains
     - MOS
   * - ``dll_pfd``
     - ``spice/dll_pfd.sp``
     - t0 and t5 receivers and their alike fan-out, the PFD with its reset and clear paths, the
       ``late`` and window samplers, and the ``up`` and ``dn`` output gates
     - 181
   * - ``dll_sample``
     - ``spice/dll_sample.sp``
     - t1 to t4 receivers and the four tap samplers, clocked from ``c0s`` and ``c0w``
     - 60
   * - ``dll_guard``
     - ``spice/dll_guard.sp``
     - the guard decode, which drives ``pass``, ``long`` and ``short`` into the output gates
     - 26
   * - ``dll_pd``
     - ``spice/dll_pd.sp``
     - the three blocks, with the wires of ``c0s``, ``c0w``, ``pass``, ``long``, ``short`` and
       ``tq3b``
     - 267
   * - ``dll_div``
     - ``spice/dll_div.sp``
     - the divider by 32, placed in ``dll_top`` and clocked from ``divclk``
     - 83

The tap samplers take their clocks from ``c0s`` and ``c0w``, the drivers that also clock the
clear delay and the ``late`` and window samplers, so these two nets cross between the blocks.
The divider's clock inverter stays in ``dll_pfd``, because it is the t0 side's twin of the spare
inverter on t5. The split moved no device: flattened, ``dll_pd`` and ``dll_div`` hold the 350 MOS
and 181 capacitors of the former single cell on the same nets. The leaf blocks have their own
gate cells (``pd_*``, ``sample_*``, ``guard_*`` and ``div_*``), so each file stands alone. ``make mos`` prints
the MOS count of every block and of every deck that earlier runs left under ``build``.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``t0`` to ``t5``
     - in
     - taps, each loaded by one 12-fin receiver inverter (24 fins of gate, about 1.4 fF)
   * - ``guard_en``
     - in
     - enables the false-lock guard
   * - ``up``, ``upb``, ``dn``, ``dnb``
     - out
     - pump switch drive, true and complement. ``up`` raises ``vctrl`` and shortens the line.
   * - ``late``
     - out
     - 1 when the line is long (t5 still low at the rising edge of t0)
   * - ``inwin``
     - out
     - 1 when t5 rises within the window about t0
   * - ``tq1`` to ``tq4``
     - out
     - t1 to t4 sampled on the rising edge of t0. Locked reads 0011 (``tq[3:0]`` = 4'b1100)
   * - ``divclk``
     - out
     - t0 through an inverter, the clock of ``dll_div``, whose output ``refdiv`` is t0 divided by
       32

Operation
---------

Every tap enters through one alike receiver inverter. The t0 and t5 receivers carry the same
fan-out (an 8-fin PFD clock inverter, a 12-fin driver for the samplers' data or the tap samplers'
clock, a 10-fin driver for the samplers' clock or its dummy load, a 2-fin spare inverter and one
input of a 4-fin NAND2), 72 fins of gate in all, so both PFD clocks arrive through alike paths.
The receivers of t1 to t4 carry 4 fF in place of that fan-out, so every tap sees the same
receiver.

Both PFD flops have D tied high. The up flop is clocked by t0 and the dn flop by t5. When both
are set, the reset passes a NAND2, six inverters, a NAND2 and a 16-fin inverter and clears
them. The last three stages taper up to the 64 fins of reset gate in the two flops, because a slow
reset edge turns the offsets of those gates into skew. Both
outputs therefore stay high together for an overlap in every cycle. The overlap must outlast the
pump's make-before-break steering, or the pump has a dead zone, and it should be no longer,
because the static phase error under pump mismatch grows with it. With six inverters and the
tapered reset driver of the sized detector, up and dn are 47.0 ps wide in lock at tt in the PD
bench, against 19.4 and 26.7 ps of pump steering, 63.9 ps at ss_hot against 27.1 and 35.9 ps, and
36.6 ps at ff_cold against 14.7 and 20.8 ps (the first cut: 53, 69 and 38 ps). Two inverters in the
first cut left 36 ps at tt and 26 ps at ff_cold, also with no dead zone, but they raised the
closed loop's gain on the long side, so the model no longer agreed with the transistors (see the
failure notes). The sized detector's shorter overlap left the model 15.6 % from the transistors
at tt, and the six-inverter reset is kept.
A pulse on every falling edge of t0 also clears both flops, so t5 always pairs with the nearest
rising edge of t0 and the detector range is half a period either way.

Three TSPC samplers clocked by t0 read t5 for ``late`` and ``inwin``. A TSPC flop still reads
data that rises shortly after its clock, by about the delay of one inverter pair at the edge rate
of its clock driver (a 10-fin inverter driving four flop clocks of 104 fins in all, ``c0w``).
Each sampler therefore
takes t5 through its own number of inverter pairs. Through one pair the threshold sits at t0, and
that sampler gives ``late``. Through none and through two the thresholds sit about one pair delay
after and before t0, and ``inwin`` is high between them. The window is centred on the ``late``
threshold by construction, so a trim that nulls ``late`` holds t5 near the window's centre
(about 1 ps from it in the PD bench). Both
edges move with the gate delay, so the window is narrowest at ff_cold and widest at ss_hot.

Note that the read-through time depends on the clock's edge rate. In the first cut the samplers
shared ``c0s`` with the tap samplers and the clear delay, about eight flop clocks on one driver,
and ``late`` turned on only when t5 came 12 ps after t0. With the sized samplers on a 16-fin
clock driver it turned on 3.8 ps before t0 (failure notes). Keep the load on ``c0w`` as it is,
and give ``c5w`` the same load, if you move a sampler. The second inverter pair carries a 1 fF
dummy of the first pair's next gate, so both pairs are equally loaded.

The guard decodes the tap pattern. 0011 passes the PFD through. 0000 and 0001 mean the line is
short and force ``dn``. Every other pattern means the line is long, a harmonic lock among them,
and forces ``up``. With ``guard_en`` low the PFD always passes.

Testbench
---------

``make pd CORNER=tt`` runs ``benches/pd.py`` at one corner (``tt``, ``ss_hot`` or ``ff_cold``).
Each tap is driven from a source with 20 ps edges through the bench's INVx2- and INVx4-sized
inverters and a ``dll_tap`` buffer, and the taps are loaded by ``dll_comb`` as in ``dll_top``.
``dll_div`` hangs on ``divclk`` as in ``dll_top``, so the deck checks ``refdiv`` too.
The outputs ``up``, ``upb``, ``dn`` and ``dnb`` drive a real ``dll_cp`` with the pump enabled,
biased by ``dll_bias``, while a bench source holds ``vctrl`` at mid-supply. The pump and bias start
from their own operating point.

The bench runs three decks, two at a time, each starting from zero with the supplies ramped up
and the taps quiet for 3 ns. Set ``PD_JOBS=1`` to run them one after the other, for example
beside another bench. The cases deck starts the line 0.87 T long, so the first t0 edge has no t5
before it, and then holds it at 0.9 T, T and 1.1 T. The sweep deck holds a skew of -20 ps for
eight cycles while the pump settles, then sweeps the t0-to-t5 skew to +20 ps, in 1 ps steps from
-14 to +14 ps and 3 ps steps beyond, one reference cycle a step. The fine deck reads ``late``
again about t0. After eight settle cycles it climbs from -1.9 ps to +1.9 ps in 0.2 ps steps and
comes back down, one cycle a step. A source with corners every 2 ps from 30 to 150 ps after each
source edge of t0 and t5 forces the time points about the tap edges, which follow the source edges
by about 66 ps at tt, because at the corners' maximum step an edge can land up to 1 ps off. Every
deck runs at the corner's maximum step (5 ps at tt and ss_hot, 2 ps at ff_cold), with no retry
at a smaller one, and with a charge tolerance of 1e-16 C. A detector node holds a few hundred aC,
so at ngspice's default of 10 fC the truncation error never limits the step, and the sized
detector stopped the decks (failure notes). The records are written with 12 digits, because the
steps after a breakpoint can be shorter than the default digits resolve. The skews that the bench reports are measured between the t0 and t5
crossings of vdd/2, never taken from the stimulus. The bench prints, for the last cycle of each
case and for every sweep step, the up and dn widths, ``late``, ``inwin``, ``tq1`` to ``tq4`` and
the pump's net charge, and it fails when a check below fails.

The ``late`` threshold is the skew halfway between the last step that reads 0 and the first
that reads 1, and each pass of the fine deck must step exactly once. A pass therefore places the
threshold within half a step (0.1 ps) of the measured skews. The measured skews themselves sit
up to 0.09 ps from the stimulus's, the same at each value in both passes, so the threshold is
known to about 0.2 ps. ``late_threshold_ps`` is the mean of the rising and the falling pass, and
their difference shows whether the sampler's previous state moves the threshold.

Note that the fine steps sit half a step off the 1 ps points. With steps on the even tenths, the
fine deck stopped with "timestep too small" at the t5 edge of the -1.6 ps step on the way down,
at the same instant at tt (at a 5 ps and at a 4 ps maximum step) and at ss_hot, while nothing in
the circuit was switching. The cause was not found.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
     - Check
   * - ``overlap_ps``
     - the shorter of the up and dn widths at zero skew
     - above ``up_turn_on_ps`` and ``dn_turn_on_ps``
   * - ``up_turn_on_ps``, ``dn_turn_on_ps``
     - from ``up`` (``dn``) to the end of the pump's steering onto ``vctrl``
     -
   * - ``inwin_low_ps``, ``inwin_high_ps``
     - skews at which ``inwin`` opens and closes
     - each between 4 and 12 ps from t0, centre within 3 ps
   * - ``late_threshold_ps``
     - skew at which ``late`` turns on, mean of both fine passes
     - within 3 ps of t0, and within 0.7 ps of ``late_coarse_ps``. Every fine step must read
       ``inwin`` high and ``tq`` 0011.
   * - ``late_rising_ps``, ``late_falling_ps``, ``late_hysteresis_ps``
     - threshold of the rising and the falling fine pass, and rising minus falling
     - hysteresis at most 0.5 ps
   * - ``late_coarse_ps``
     - skew at which ``late`` turns on in the 1 ps sweep
     -
   * - ``static_skew_ps``
     - skew at which up and dn are equally wide, from a line through the steps within 10 ps
     - within 1 ps
   * - ``pd_gain``
     - slope of that line, in ps of up minus dn a ps of skew
     - 0.8 to 1.25
   * - ``pump_slope_ratio``, ``pump_residual_ps``
     - the pump charge's slope within 5 ps of zero skew against its slope beyond 10 ps, and its
       largest departure from a line there, in ps of skew
     - 0.8 to 1.25, at most 1.5 ps
   * - ``start_worst_charge_fc``
     - the least negative net charge of the cycles after the first at 0.87 T
     - negative, so the pump lengthens the line. ``up`` must stay low from 0.1 T after the first
       t0 edge to the end of that cycle.
   * - ``power_uw``
     - the detector's own supply over the locked cycles
     -
   * - ``refdiv_half_cycles``
     - mean time between ``refdiv`` edges after the first t0 edge, in reference periods
     - every half 16 periods, two toggles at least

Every case must read 0011 on ``tq1`` to ``tq4``, the short and long lines must read ``late`` 0
and 1 with ``inwin`` low, and every locked cycle must read ``inwin`` high. The residual check is
loose because the 5 ps step at tt and ss_hot leaves about 0.5 ps of noise on each pulse width.
The slope ratio is the sharper test of a dead zone.

Results
-------

On the sized detector of 89b6c61 (before the 12-fin sampler data driver of b22877d), ``python3
benches/pd.py tt`` ran the cases and sweep decks at the corner's 5 ps step and both passed every
check. ``up`` and ``dn`` were 47.1 and 47.0 ps wide in lock, against 19.4 and 26.7 ps of pump
steering, ``tq`` read 0011 in every case and step, the net charge at 0.87 T was at most -1.68 fC a
cycle, ``inwin`` was high from -8.5 to +5.4 ps, ``late`` turned on at -1.49 ps in the 1 ps sweep,
``static_skew_ps`` was -0.11, ``pd_gain`` 1.026, ``pump_slope_ratio`` 1.17, ``pump_residual_ps``
0.25, ``refdiv`` toggled every 16.00 reference periods and the detector drew 53.1 uW (33.6 uW for
the first cut). The cases deck took 199 s and the sweep deck 592 s. The fine deck was stopped unrun,
because the window and ``late`` sat 1.5 ps early. With the 12-fin data driver of b22877d a short
sweep deck of the bench (3 settle cycles and 1 ps steps from -13 to +9 ps, 376 s) put ``late`` at
+0.45 ps and ``inwin`` from -6.51 to +6.50 ps at tt.

On the detector of b22877d, ``python3 benches/pd.py ss_hot`` (``PD_JOBS=1``, 23.9 CPU-minutes)
passed every check with all three decks at the corner's 5 ps step: ``overlap_ps`` 63.9,
``up_turn_on_ps`` 27.1, ``dn_turn_on_ps`` 35.9, ``inwin_low_ps`` -9.62, ``inwin_high_ps``
+8.44, ``late_threshold_ps`` +0.08 (rising +0.26, falling -0.09, hysteresis 0.34),
``late_coarse_ps`` +0.34, ``static_skew_ps`` -0.23, ``pd_gain`` 1.039, ``pump_slope_ratio``
1.085, ``pump_residual_ps`` 0.11, ``start_worst_charge_fc`` -1.57, ``refdiv_half_cycles``
16.00 and ``power_uw`` 52.1.

At ff_cold ``python3 benches/pd.py ff_cold`` (``PD_JOBS=2``, 34.3 CPU-minutes) passed every
check with all three decks at the corner's 2 ps step: ``overlap_ps`` 36.6, ``up_turn_on_ps`` 14.7, ``dn_turn_on_ps``
20.8, ``inwin_low_ps`` -5.51, ``inwin_high_ps`` +5.48, ``late_coarse_ps`` +0.50,
``static_skew_ps`` -0.11, ``pd_gain`` 1.016, ``pump_slope_ratio`` 1.074, ``pump_residual_ps``
0.13, ``start_worst_charge_fc`` -2.46, ``refdiv_half_cycles`` 16.00, ``power_uw`` 71.3 and
``late_threshold_ps`` +0.09 (hysteresis 0.20). At tt the fine deck alone, run on b22877d at 5 ps
(712 s), put the ``late`` threshold at +0.08 ps (rising +0.18, falling -0.02) and passed its
checks against the short sweep's +0.45 ps.

The figures below this paragraph are of the first-cut detector.

After the split into leaf blocks (85b30dd), ``make pd CORNER=tt`` stopped in all three decks on
``guard_en`` at the 5 ps step, as the deck from the single-cell detector of c75cf40 does (failure
notes). The same decks run by hand at a 4 ps maximum step passed every check: ``up`` and ``dn``
51.2 and 50.7 ps wide in lock with ``tq`` reading 0011 in every case, ``inwin`` high from -7.49 to
+8.52 ps, the ``late`` threshold at -0.19 and -0.56 ps on the rising and falling fine passes,
``pd_gain`` 1.054, ``pump_slope_ratio`` 1.20, ``pump_residual_ps`` 0.28, and ``refdiv``
toggling every 16.00 reference periods from ``dll_div``. The decks took 2.5, 8.6 and 10 minutes of
wall time, one process each. The table below is from the earlier runs.

The table gives ``make pd`` on the schematic transistors of ``dll_pd``, ``dll_cp``,
``dll_bias``, ``dll_tap`` and ``dll_comb`` with 1x wires, nominal devices and no mismatch. It
was run on the present detector, with the six-inverter reset that ``spice/dll_pd.sp`` has held
since commit 25aa8e6, using the bench of commit 14a95a0, one whole run a corner. Every check
passed at every corner. The pump in those runs was the first-cut pump, before its resize and
sink trim. The PD bench has not been rerun on the present pump. The closed loop on the present
pump reads ``up`` and ``dn`` overlapping by 52.0, 68.6 and 38.1 ps at tt, ss_hot and ff_cold,
so the detector's widths did not move with the pump.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - up and dn width in lock (ps)
     - 53.4, 53.1
     - 69.2, 68.8
     - 38.3, 37.9
   * - pump steering after up and dn (ps)
     - 20.7, 27.9
     - 28.3, 37.3
     - 15.4, 21.6
   * - ``inwin`` high from, to (ps)
     - -7.5, +8.5
     - -9.5, +10.5
     - -5.5, +6.5
   * - ``late`` threshold, rising and falling fine pass (ps)
     - -0.21, -0.42
     - -0.40, -0.81
     - 0.00, -0.20
   * - ``late`` threshold, mean of both passes (ps)
     - -0.32
     - -0.60
     - -0.10
   * - ``late`` threshold in the 1 ps sweep (ps)
     - -0.48
     - -0.50
     - +0.47
   * - static skew (ps)
     - -0.43
     - -0.39
     - -0.40
   * - up minus dn a ps of skew
     - 1.04
     - 1.08
     - 1.04
   * - pump slope within 5 ps (uA), ratio to the slope beyond 10 ps
     - 13.7, 1.04
     - 11.8, 1.06
     - 19.0, 1.06
   * - pump charge's departure from its line within 5 ps (ps)
     - 0.82
     - 0.44
     - 0.23
   * - skew of zero pump charge (ps)
     - -0.15
     - -0.46
     - +0.21
   * - net charge at 0.87 T, cycles after the first (fC, least negative)
     - -2.32
     - -2.44
     - -2.73
   * - ``refdiv`` half period (reference periods)
     - 16.00
     - 16.00
     - 16.00
   * - detector power (uW)
     - 33.6
     - 23.8
     - 31.3
   * - CPU (minutes)
     - 20.1
     - 18.4
     - 28.5

The ``late`` sampler is the one that a trim of the pump current would null. In the bench its
threshold lies between t0 and 0.81 ps before it in both passes at every corner. The falling pass
turns ``late`` off one step (0.2 ps) below the rising pass at tt and ff_cold and two steps below
it at ss_hot, so the sampler's previous state moves its threshold by up to 0.4 ps. An earlier
fine deck with steps on the even tenths, which stopped as noted above, gave the same thresholds
within about 0.1 ps up to that point. The fine deck at tt was also run once on its own with the
time grid at 1 ps (11 CPU minutes), and gave -0.20 and -0.40 ps, so the 2 ps grid moves the
threshold by no more than 0.02 ps. The window's centre lies 0.45 to 0.5 ps after
t0, from edges read at 1 ps steps. A loop that nulls ``late`` would therefore hold t5 within about
1 ps of the window's centre, where the window leaves at least 5 ps either way. In lock ``late``
reads 0 or 1 from one cycle to the next, and near its threshold the sampler resolves slowly,
settling up to about 180 ps after t0 at tt. The bench reads it at 0.45 T.

The closed loop places the threshold about 1 ps earlier. In the loop bench at tt the phase error
creeps up by about 0.1 ps a cycle after lock, and ``late`` first reads 1 when t5 comes 1.16 ps
before t0, after reading 0 at 1.28 ps before. The loop settles with t5 0.45 ps before t0, where
``late`` reads 1 on every cycle, against a static skew of -0.43 ps in the bench. The loop bench
reads its edges without the bench's time grid, at a 4 ps maximum step, so part of this
difference may lie in its own edge times. It has not been resolved, and a trim designed from the
bench's threshold must allow for it.

``tq1`` to ``tq4`` read 0011 in every case and every sweep step. The tap samplers power up
reading 1111, which the guard takes for a long line, so ``up`` is high from power-up to the first
t0 edge. That edge samples 0000, because no tap has risen yet, and the guard forces ``dn`` for
one cycle. From the next cycle on dn is wider by the 162 ps that the line is short, so the pump
lengthens it. The control logic keeps the pump off until the band search ends, so the forced
pulses at power-up move no charge in the loop. A skew of zero pump charge away from the static
skew belongs to the pump's own up and down mismatch.

The closed loop shows ``refdiv`` too. In the loop bench at tt (commit 765a709) it toggles 102 to
105 ps after every 16th rising edge of t0, at full swing, and the three whole halves between lock
and the period step last 16.00 reference periods each (``refdiv_half_cycles``).

An earlier version of this table came from the detector with a two-inverter reset (commit
ce4db33), which was later reverted, measured by the bench of commit c3ec7ef without the fine
deck. Its window edges, its 1 ps ``late`` thresholds and its steering times are the same as
above, and its static skew, gain and ``refdiv`` rows lie within 0.05 of the present ones. Its
up and dn widths were 36.4 and 36.0 ps at tt, 47.8 and 47.4 ps at ss_hot and 26.2 and 25.8 ps at
ff_cold, so the six-inverter reset adds 12 to 21 ps of overlap.

The bench takes 20 to 29 CPU minutes a corner, more than the other block benches, because the
sweeps need one reference cycle a step and the time grid. It is a make target and is not part
of CI.

Matching
--------

Every threshold that a slow edge crosses turns its own offset into delay (offset over slew), so
the t0 and t5 paths up to the PFD flops and the three samplers that read t5 for ``late`` and
``inwin`` set the detector's share of the static phase error under mismatch. Each of them has
its own budget, at tt, ss_hot and ff_cold:

.. list-table::
   :header-rows: 1

   * - Figure
     - Budget (sigma over seeds 1 to 20)
   * - skew of the t0 and t5 paths up to the PFD flops (``path_skew``)
     - at most 1 ps
   * - ``late`` threshold against t0 (``late``)
     - at most 1 ps
   * - ``inwin`` opening and closing edges (``inwin_low``, ``inwin_high``)
     - at most 1 ps each

Sizing
~~~~~~

Area goes where an offset turns into delay, and each driver is sized to its load, because the
kit's devices carry no junction capacitance. Every crossing on the matched paths is at least
8 fins (8.8 mV sigma at 25 mV over the square root of the fin count), four times the first cut,
and no driver has more than about twice the gate fins of its load, save the fixed loads at the
edges of the block (the pump's 6-fin switch gates on ``up`` and ``dn``).

.. list-table::
   :header-rows: 1

   * - Path
     - Cell
     - First cut (fins)
     - Now (fins)
   * - tap receivers ``r0`` to ``r5``
     - ``pd_rx``, ``sample_rx``
     - 3
     - 12, with 4 fF on ``r1`` to ``r4`` in place of the fan-out of ``r0``
   * - PFD clock inverters ``c0u``, ``c5u``
     - ``pd_inv8``
     - 2
     - 8
   * - PFD flops
     - ``pd_dffr``
     - 2, keepers 1
     - 8, keeper gates 4, master keeper inverter 2
   * - reset: last delay inverter, gate ``rst``, driver ``rn``
     - ``pd_inv4``, ``pd_nand2x8``, ``pd_drv16``
     - 2
     - 4, 8, 16
   * - clear gate and its dummy on ``r5``
     - ``pd_nand2x4``
     - 2
     - 4
   * - sampler data ``d5`` and the tap samplers' clock ``c0s``
     - ``pd_drv12``
     - 4
     - 12
   * - sampler clock ``c0w`` and its copy ``c5w``
     - ``pd_drv10``
     - 4 (2 fF on ``c5w``)
     - 10 (6 fF on ``c5w``)
   * - t5 inverter pairs ``wd1`` to ``wd4``
     - ``pd_inv8``
     - 2
     - 8, 1 fF on ``wd4``
   * - ``late`` and window samplers
     - ``pd_tspc``
     - 1 and 2
     - 8 (``Mn1`` 4) in the first two stages, 4 in the output stage
   * - up and dn gates
     - ``pd_aoi22``
     - 3 and 2
     - 12 and 8
   * - up and dn drivers, complement drivers
     - ``pd_inv6``, ``pd_inv4``
     - 4, 4
     - 6, 4

The MOS count is unchanged (267 in ``dll_pd``). Each tap now carries 24 fins of receiver gate,
about 1.4 fF (an inverter of 10 fins a side takes 0.83 fC over a 0.7 V input swing at tt), against
6 fins (0.35 fF) before, beside the combiner's 48-fin pair gate. The line decks load each tap
with the receiver and 4 fF in place of its fan-out.

A first attempt at 8 fins (commit 8216bc5) and the present sizes both stopped the PD bench's decks
with "timestep too small" at every try. The cause was ngspice's default charge tolerance, far
above a detector node's charge, not one stiff node (failure notes). The decks that hold the
detector now set ``chgtol=1e-16``.

Mismatch testbench
~~~~~~~~~~~~~~~~~~

``make pd-mismatch CORNER=tt`` runs ``benches/pd.py tt --seeds``. It runs one deck with the
nominal devices and one a seed, two at a time (``IRIEDGE_WORKERS``), and each seed's detector is
a copy of ``dll_pd`` with a threshold offset drawn on every device by the mismatch helper
(25 mV over the square root of the fin count, NumPy's default generator). ``PD_SEEDS=N`` takes
seeds 1 to N alone, for a quick look while sizing. The divider is not in these decks, and since
the split into leaf blocks the draws follow the order of ``dll_pfd``, ``dll_sample`` and
``dll_guard``, so a seed's detector differs from the one that the same seed gave before (the
figures below).

The deck holds the detector, driven on t0 and t5 by nominal ``dll_tap`` buffers behind the bench's
INVx2- and INVx4-sized inverters, so the receivers see the slew of a real tap. The taps are
loaded by ``dll_comb``, and t1 to t4 sit at their locked levels (0011) through 1 kOhm, so the
guard passes the PFD from the first t0 edge on. The outputs drive a nominal ``dll_cp``, held off
with ``cp_en`` low, with ``dll_bias`` and a source holding ``vctrl`` at mid-supply. The taps start
0.5 ns after the supply ramp, and the skew of t5 against t0 steps from -13 to +13 ps in 2 ps
steps, one reference cycle a step. The time grid of the nominal bench covers the rising and the
falling edges of t0 and t5. Every deck runs at the corner's maximum step with the bench's charge
tolerance. A deck that still stops with "timestep too small" is run again at 4 ps and then at
2 ps, where those lie under the corner's step, and ``retried_decks`` counts such decks.

For each deck the bench gives the skew at which ``up`` and ``dn`` are equally wide, from a line
through the steps within 10 ps (a slow t0 path reads negative), and the skews at which ``late``
turns on and ``inwin`` opens and closes, each halfway between the steps either side. A threshold
is therefore placed within 1 ps, which adds about 0.6 ps rms to its spread. It prints each
figure's nominal value, its sigma over the seeds, and the seed farthest from nominal with its
signed departure (``late_sigma_ps``, ``late_worst_ps``, ``late_worst_seed`` and so on), and it
fails when a sigma exceeds 1 ps or a seed gives no figure. The nominal deck also gives
``overlap_nominal_ps``, the narrower of ``up`` and ``dn`` at the step nearest zero skew. A deck
costs about 2.5 CPU-minutes at tt, so 20 seeds take about an hour a corner.

Results of the sized detector
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table gives ``IRIEDGE_WORKERS=2 python3 benches/pd.py CORNER --seeds`` (``make pd-mismatch``)
on the detector of 89b6c61, seeds 1 to 20, every deck at the corner's 5 ps step with no retry.
Every check passed at both corners. ff_cold has not been run on the sized detector.

.. list-table::
   :header-rows: 1

   * - Figure (ps)
     - tt nominal
     - tt sigma
     - tt worst (seed)
     - ss_hot nominal
     - ss_hot sigma
     - ss_hot worst (seed)
   * - ``path_skew``
     - -0.09
     - 0.56
     - -1.17 (13)
     - -0.19
     - 0.78
     - -1.67 (13)
   * - ``late``
     - -0.02
     - 0.94
     - -1.86 (13)
     - -1.95
     - 0.90
     - +1.93 (6)
   * - ``inwin_low``
     - -8.07
     - 0.47
     - +2.08 (2)
     - -12.10
     - 1.00
     - +2.05 (6)
   * - ``inwin_high``
     - +6.06
     - 0.67
     - -2.22 (4)
     - +7.94
     - 0.86
     - -2.11 (13)
   * - overlap at the step nearest zero skew
     - 46.3
     -
     -
     - 63.2
     -
     -
   * - CPU (minutes)
     - 53.5
     -
     -
     - 54.8
     -
     -

The path skew fell from 1.60 to 0.56 ps at tt and from 1.78 to 0.78 ps at ss_hot (first cut over
seeds 1 to 10 and 1 to 6, below), close to the factor of two that four times the area gives. The ``late`` and window thresholds fall on the 2 ps
grid of the sweep, so each seed reads one of two or three values (at tt, 11 seeds put ``late``
near 0 and 9 near -1.9 ps), and the binning alone adds about 0.58 ps rms. Their sigma is therefore
known only to about 0.3 ps, and a sampler sigma well under 1 ps reads close to it. Sweeps in 1 ps
steps would double the bench's CPU. The sampler data driver moved to 12 fins after these runs
(b22877d), which speeds the edge that the samplers' data devices cross, and the seeded runs have
not been repeated on it.

On the detector of b22877d, ``IRIEDGE_WORKERS=2 signoff sim signoff/iriedge.toml offset
--corner tt`` (the static phase error under mismatch with the pump, bias and tap buffers varied
too) gives a worst seed of 3.39 ps after the trim (seed 10), a sampler offset sigma of 0.81 ps
over 19 bracketed seeds, a trim step of 1.71 ps of static error a code, a sigma of 1.59 ps after
the trim and 4.71 ps before it, and a nominal error of +0.65 ps at code 8 and -0.75 ps after the
walk, in 32.7 CPU-minutes. The CI run of e7ed768 on the first-cut detector gave 4.15 ps (seed 1)
and a sampler sigma of 1.14 ps at tt.

Results of the first-cut detector
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table gives ``PD_SEEDS=10 python3 benches/pd.py tt --seeds`` on the detector of commit
5b5d115, seeds 1 to 10 (31 CPU-minutes), with the bench of commit 671255d, whose time grid covered
the rising edges alone. Seeds 1 and 3 ran at 4 ps after stopping at 5 ps.

.. list-table::
   :header-rows: 1

   * - Figure
     - nominal (ps)
     - sigma (ps)
     - worst departure (ps, seed)
   * - ``path_skew``
     - -0.45
     - 1.60
     - -2.87 (8)
   * - ``late``
     - +0.02
     - 1.27
     - -2.02 (4)
   * - ``inwin_low``
     - -7.99
     - 1.28
     - +2.03 (6)
   * - ``inwin_high``
     - +8.01
     - 0.65
     - +2.03 (6)

At ss_hot, ``PD_SEEDS=6 python3 benches/pd.py ss_hot --seeds`` with the bench of commit e92d639
on the same detector (22.5 CPU-minutes, every deck at 5 ps) gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - nominal (ps)
     - sigma (ps)
     - worst departure (ps, seed)
   * - ``path_skew``
     - -0.33
     - 1.78
     - +3.02 (1)
   * - ``late``
     - +0.01
     - 1.53
     - +2.04 (6)
   * - ``inwin_low``
     - -10.00
     - 1.43 (5 seeds)
     - +2.04 (6)
   * - ``inwin_high``
     - +10.01
     - 1.11 (5 seeds)
     - +2.04 (6)

The window of seed 4 was already open at -13 ps, so it gave no window edges and the run failed
on that too. The nominal overlap at the step nearest zero skew was 68.3 ps. At ff_cold the
nominal deck stopped at 5 and at 4 ps and ran at 2 ps (``path_skew`` -0.40, overlap 37.1,
``inwin`` -6.08 to +5.93, ``late`` -0.06 ps, 303 s), and the seeds were stopped unrun for lack of
time, so no sigma exists at ff_cold.

The path skew, the ``late`` threshold and the opening edge miss the budget at tt. The thresholds
fall on the 2 ps grid of the sweep in most seeds, so their sigma is known only to about 0.3 ps.
Note that the detector alone moves ``late`` by at most 2 ps, far less than the 13 ps that the
offset bench found with the pump, the bias and the tap buffers varied as well.

The nominal PD bench on the same detector (``python3 benches/pd.py tt``, 24.1 CPU-minutes)
passed every check: ``overlap_ps`` 53.1, ``up_turn_on_ps`` 20.8, ``dn_turn_on_ps`` 27.9,
``inwin_low_ps`` -7.50, ``inwin_high_ps`` +8.51, ``inwin_centre_ps`` +0.50,
``late_threshold_ps`` -0.32 (hysteresis 0.20), ``static_skew_ps`` -0.43, ``pd_gain`` 1.04,
``pump_slope_ratio`` 1.05, ``pump_residual_ps`` 0.72, ``refdiv_half_cycles`` 16.00 and
``power_uw`` 33.6. At ss_hot (``python3 benches/pd.py ss_hot``, 22.4 CPU-minutes) it also passed
every check: ``overlap_ps`` 68.8, ``up_turn_on_ps`` 28.4, ``dn_turn_on_ps`` 37.3, ``inwin_low_ps``
-9.51, ``inwin_high_ps`` +10.50, ``late_threshold_ps`` -0.60 (hysteresis 0.40), ``static_skew_ps``
-0.39, ``pd_gain`` 1.08, ``pump_slope_ratio`` 1.06, ``pump_residual_ps`` 0.35 and ``power_uw``
23.8. It was not rerun at ff_cold, where the table above (older pump) stands.
