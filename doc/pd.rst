Phase detector
==============

``dll_pd`` compares the rising edge of the last tap ``t5`` with the nearest rising edge of the
first tap ``t0`` and drives the charge pump switches. The same cell samples the taps for the
control logic, tells whether t5 lies within a window about t0, forces the pump while the
false-lock guard is enabled, and divides t0 by 32 for the reference monitor. It is built of own
transistors in ``spice/dll_pd.sp``: static master-slave flops with reset for the PFD and the two
slow divider stages, TSPC flops for the samplers and the fast divider stages, and static gates.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``t0`` to ``t5``
     - in
     - taps, each loaded by one 3-fin receiver inverter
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
   * - ``refdiv``
     - out
     - t0 divided by 32

Operation
---------

Every tap enters through one alike receiver inverter. The t0 and t5 receivers carry the same
fan-out (a PFD clock inverter, a 4-fin driver for the samplers, a second 4-fin driver, a spare
inverter and one input of a NAND2), so both PFD clocks arrive through alike paths.

Both PFD flops have D tied high. The up flop is clocked by t0 and the dn flop by t5. When both
are set, the reset passes a NAND2, six inverters, a NAND2 and an inverter and clears them. Both
outputs therefore stay high together for an overlap in every cycle. The overlap must outlast the
pump's make-before-break steering, or the pump has a dead zone, and it should be no longer,
because the static phase error under pump mismatch grows with it. With six inverters the loop
shows up and dn about 51 ps wide in lock at tt, 70 ps at ss_hot and 38 ps at ff_cold (loop
bench waveforms). Two inverters left 36 ps at tt and 26 ps at ff_cold against 28 ps and 22 ps of
steering, with no dead zone, but they raised the closed loop's gain on the long side, so the
model no longer agreed with the transistors (see the failure notes), and the six-inverter reset
is kept for now. A pulse on every falling edge of t0 also clears both flops,
so t5 always pairs with the nearest rising edge of t0 and the detector range is half a period
either way.

Three TSPC samplers clocked by t0 read t5 for ``late`` and ``inwin``. A TSPC flop still reads
data that rises shortly after its clock, by about the delay of one inverter pair at the edge rate
of its clock driver (a 4-fin inverter driving four flop clocks, ``c0w``). Each sampler therefore
takes t5 through its own number of inverter pairs. Through one pair the threshold sits at t0, and
that sampler gives ``late``. Through none and through two the thresholds sit about one pair delay
after and before t0, and ``inwin`` is high between them. The window is centred on the ``late``
threshold by construction, so a trim that nulls ``late`` holds t5 at the window's centre. Both
edges move with the gate delay, so the window is narrowest at ff_cold and widest at ss_hot.

Note that the read-through time depends on the clock's edge rate. In the first cut the samplers
shared ``c0s`` with the tap samplers and the clear delay, about eight flop clocks on one driver,
and ``late`` turned on only when t5 came 12 ps after t0. Keep the load on ``c0w`` as it is, and
give ``c5w`` the same load, if you move a sampler.

The guard decodes the tap pattern. 0011 passes the PFD through. 0000 and 0001 mean the line is
short and force ``dn``. Every other pattern means the line is long, a harmonic lock among them,
and forces ``up``. With ``guard_en`` low the PFD always passes.

Testbench
---------

``make pd CORNER=tt`` runs ``benches/pd.py`` at one corner (``tt``, ``ss_hot`` or ``ff_cold``).
Each tap is driven from a source with 20 ps edges through the bench's INVx2- and INVx4-sized
inverters and a ``dll_tap`` buffer, and the taps are loaded by ``dll_comb`` as in ``dll_top``.
The outputs ``up``, ``upb``, ``dn`` and ``dnb`` drive a real ``dll_cp`` with the pump enabled,
biased by ``dll_bias``, while a bench source holds ``vctrl`` at mid-supply. The pump and bias start
from their own operating point.

The bench runs three decks, two at a time, each starting from zero with the supplies ramped up
and the taps quiet for 3 ns. Set ``PD_JOBS=1`` to run them one after the other, for example
beside another bench. The cases deck starts the line 0.87 T long, so the first t0 edge has no t5
before it, and then holds it at 0.9 T, T and 1.1 T. The sweep deck holds a skew of -20 ps for
eight cycles while the pump settles, then sweeps the t0-to-t5 skew to +20 ps, in 1 ps steps from
-14 to +14 ps and 3 ps steps beyond, one reference cycle a step. The fine deck reads ``late``
again about t0. After eight settle cycles it climbs from -2 ps to +2 ps in 0.2 ps steps and comes
back down, one cycle a step. A source with corners every 2 ps from 20 ps before to 70 ps after
each t0 and t5 edge forces the time points there, because at the corners' maximum step an edge
can land up to 1 ps off. The skews that the bench reports are measured between the t0 and t5
crossings of vdd/2, never taken from the stimulus. The bench prints, for the last cycle of each
case and for every sweep step, the up and dn widths, ``late``, ``inwin``, ``tq1`` to ``tq4`` and
the pump's net charge, and it fails when a check below fails.

The ``late`` threshold is the skew halfway between the last step that reads 0 and the first
that reads 1. Each pass of the fine deck therefore gives it to within 0.1 ps, and each pass must
step exactly once. ``late_threshold_ps`` is the mean of the rising and the falling pass, and their
difference shows whether the sampler's previous state moves the threshold.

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
     - within 3 ps of t0, and within 0.7 ps of ``late_coarse_ps``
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
     - negative, so the pump lengthens the line
   * - ``power_uw``
     - the detector's own supply over the locked cycles
     -
   * - ``refdiv_half_cycles``
     - mean time between ``refdiv`` edges after the first t0 edge, in reference periods
     - every half 16 periods, two toggles at least

Every case must read 0011 on ``tq1`` to ``tq4``, the short and long lines must read ``late`` 0
and 1 with ``inwin`` low, and every locked cycle and every fine step must read ``inwin`` high.
The residual check is
loose because the 5 ps step at tt and ss_hot leaves about 0.5 ps of noise on each pulse width.
The slope ratio is the sharper test of a dead zone.

Results
-------

The table gives ``make pd`` on the schematic transistors of ``dll_pd``, ``dll_cp``,
``dll_bias``, ``dll_tap`` and ``dll_comb`` with 1x wires, nominal devices and no mismatch, on the
detector with the two-inverter reset. The window, ``late``, ``tq``, skew and ``refdiv`` rows do
not depend on the reset path, but the widths, the steering and the pump rows do, and the bench
has not been rerun with the six-inverter reset. At tt
and ss_hot the sweep deck was rerun alone after its settle time grew to eight cycles, and the
cases deck is the one of the run before, which is otherwise the same bench. Every check passed at
every corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - up and dn width in lock (ps)
     - 36.4, 36.0
     - 47.8, 47.4
     - 26.2, 25.8
   * - pump steering after up and dn (ps)
     - 20.7, 27.9
     - 28.3, 37.3
     - 15.4, 21.6
   * - ``inwin`` high from, to (ps)
     - -7.5, +8.5
     - -9.5, +10.5
     - -5.5, +6.5
   * - ``late`` threshold (ps)
     - -0.5
     - -0.5
     - +0.5
   * - static skew (ps)
     - -0.40
     - -0.39
     - -0.38
   * - up minus dn a ps of skew
     - 1.07
     - 1.12
     - 1.08
   * - pump slope within 5 ps (uA), ratio to the slope beyond 10 ps
     - 14.4, 1.03
     - 12.0, 1.02
     - 21.4, 1.13
   * - pump charge's departure from its line within 5 ps (ps)
     - 0.95
     - 0.42
     - 0.22
   * - skew of zero pump charge (ps)
     - -0.11
     - -0.90
     - -0.62
   * - net charge at 0.87 T, cycles after the first (fC, least negative)
     - -2.36
     - -2.45
     - -2.76
   * - ``refdiv`` half period (reference periods)
     - 16.00
     - 16.00
     - 16.00
   * - detector power (uW)
     - 32.8
     - 23.1
     - 30.3
   * - CPU (minutes)
     - 10.8
     - 9.4
     - 17.8

``tq1`` to ``tq4`` read 0011 in every case and every sweep step. The first t0 edge at 0.87 T
raises a lone up pulse that the falling edge of t0 clears after about 500 ps, and from the next
cycle on dn is wider by the 162 ps that the line is short, so the pump lengthens it. A skew of
zero pump charge away from the static skew belongs to the pump's own up and down mismatch.

The bench takes 10 to 18 CPU minutes a corner, more than the other block benches, because the
sweep needs one reference cycle a step and the time grid. It is a make target and is not part of
CI.
