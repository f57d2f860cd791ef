Offset bench
============

The offset bench measures the static phase error that device mismatch leaves in the locked loop.
In lock the pump's net charge a cycle is zero, so the static error is the skew of t5 against t0
at which that charge crosses zero. The bench finds this skew for the nominal devices and for 20
fixed mismatch seeds, first at the reset trim code and then at the code where the sink-current
trim logic would stop. It holds the specification's row for the static phase error under
mismatch: the worst of seeds 1 to 20 after the trim (``spe_worst_ps``) must be at most 6 ps at
every corner.

Testbench
---------

The deck contains every block that sets the static error, each loaded by its next stage:

- the phase detector ``dll_pd``, with ``t1`` to ``t4`` held at the locked pattern so that the
  false-lock guard passes the PFD,
- the pump ``dll_cp`` with its replica servo and dump follower,
- the bias block ``dll_bias``,
- the stages that drive t0 and t5 and the two tap buffers, each stage loaded by a further stage,
- the edge combiner on the taps.

Two clock sources with 20 ps edges drive the t0 and t5 stages through the bench's INVx2 and
INVx4 inverters, and the t5 source carries the skew of each cycle. A source holds ``vctrl`` at
mid-supply, and the charge that it takes in over a period centred on each t0 edge is the pump's
net charge in that cycle. The skew is read at the stage outputs ``n0`` and ``n5``, where the tap
buffers take the edges, so a tap buffer's own delay offset counts as static error. The band is
the one whose line is nearest one period from below at mid-supply, found by a binary search with
line bench decks. At ss_hot every band is long at mid-supply, so band 0 is used.

Mismatch is a threshold offset on every device of the pump, the bias block, the detector and the
two tap buffers, drawn with a sigma of 25 mV over the square root of the fin count by the mismatch
helper (seeds 1 to 20, NumPy's default generator). The stages that drive the taps stay nominal.
Their delay offset cannot enter the error, which is read at their outputs, but with mismatch on
them the first tt seeds moved the measured skews by 5 to 19 ps, so the staircase missed the
zero-charge skew.

Schedule
--------

The detector, the pump latches and the amplifiers have no operating point that ngspice finds in
reasonable time, so every deck starts as a power-up (``uic``) with the supply and the static
inputs ramped over 100 ps. The pump stays disabled while its servo and follower settle, and the
detector runs from the first cycle so that its flops start cleared. Every skew is then held for
two cycles, and the bench uses the mean of each pair, because the charge can alternate from one
cycle to the next (see Known problems).

.. list-table::
   :header-rows: 1

   * - Segment
     - Cycles
     - Pump
     - Trim code
     - t5 skew (ps)
   * - settle
     - 18
     - off
     - 8
     - 0
   * - hold
     - 4
     - on
     - 8
     - 0
   * - stair
     - 18
     - on
     - 8
     - -16, -9, -4, -2, 0, 2, 4, 9, 16
   * - trim
     - 10
     - on
     - 12
     - 0, 0, 8, 16, 24
   * - check
     - 6 after the settle and hold segments
     - on
     - end code
     - prediction rounded, and 3 ps either side

From zero the servo needs about 14 cycles to slew ``vbp`` until its replica follows ``vctrl``, and
the follower settles within 10 cycles at ss_hot. A start from the nominal deck's settled servo and
follower voltages (``.ic``) was tried with 6 settle cycles, but the follower's inner nodes still
started from zero, and seed 1 at ss_hot enabled its pump with ``dump`` 210 mV below ``vctrl`` and
drifted by 8.6 ps over the hold. Every deck therefore settles from zero, and the nominal deck and
the seeds run side by side. After 14 settle cycles seeds 2 and 6 at ss_hot still drifted by 1.3 and
2.1 ps over the hold, and after 18 by 0.3 and 1.2 ps, while their error at code 8 moved by under
0.15 ps. The bench settles for 18 cycles.

Measurements
------------

For every cycle the bench reads the skew, the net charge, the time that ``up`` and ``dn`` are
both high (the PFD overlap), and ``late`` and ``inwin`` at 0.45 of a period after the t0 edge.

- The zero-charge skew comes from a straight line fitted to the pair means that bracket the first
  change of sign and to every pair within 5.5 ps of it. Where every charge has one sign, the line
  through the three nearest pairs may reach up to 8 ps beyond the staircase. Further out, the
  seed cannot be measured and the bench fails.
- The trim step is the change of the zero-charge skew from code 8 to code 12, divided by four.
- The sampler's threshold is the skew halfway between the lowest skew where ``late`` reads 1 and
  the highest where it reads 0. ``late`` comes from the centre sampler of the detector with the
  seed's own mismatch. It must read 0 at the lowest skew and 1 at the highest, and near its
  threshold two cycles of almost the same skew may read differently, which is accepted over
  0.5 ps of skew (seed 1 at ss_hot read 1 and then 0 at +2.07 ps).
- The window edges are read the same way from ``inwin``. An edge beyond the staircase is taken
  as unbounded.

A higher code gives more sink current and a larger static error, because the loop balances
Iup (overlap + s) against Idn overlap. The nominal deck at tt shows +1.5 ps a code.

Trim prediction and its check
-----------------------------

The trim logic steps the code down while the batch of ``late`` samples shows the line late and up
while it shows it early, takes the first step of a reversal back and then freezes. Its own
steps stay within codes 4 to 12, and it steps in ACQUIRE as well as in TRACK, so an error
outside the window is trimmed too. The undo of a step that leaves the window in TRACK is not
followed here. In a noiseless simulation every sample of a batch reads alike, and a reversal's
two batch counts tie, so the bench applies the rule to the error at
each code, predicted as the error at code 8 plus the seed's trim step times the code change. The
code where the rule stops is the end code, and the predicted error there is the seed's error
after the trim.

The prediction is checked by a run at the end code for the nominal devices and for the four
seeds with the largest predicted error after the trim. If one of these misses its prediction by
more than 0.5 ps, every seed is measured at its end code. ``spe_worst_ps`` and ``spe_sigma_ps``
use the measured error wherever there is one.

Settling checks
---------------

The bench compares the two pairs of the hold segment. If the net charge moves by more than
0.5 ps of skew between them, the pump has not settled and the bench fails after printing its
figures and table. Half the largest difference between the two cycles of a pair over the staircase is
printed as ``alternation_worst_ps``, and the dump node against ``vctrl`` at the enable is logged
for every seed.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``spe_worst_ps``
     - largest magnitude over seeds 1 to 20 after the trim (the specification's row)
   * - ``spe_worst_pretrim_ps``
     - largest magnitude over seeds 1 to 20 at code 8
   * - ``spe_sigma_ps``, ``spe_sigma_pretrim_ps``
     - standard deviation over the seeds after and before the trim
   * - ``spe_nominal_ps``
     - nominal devices at code 8
   * - ``sampler_offset_sigma_ps``, ``sampler_nominal_ps``
     - the ``late`` sampler's threshold over the seeds, and nominal
   * - ``trim_step_ps``
     - nominal static error change a code
   * - ``pfd_overlap_ps``
     - nominal ``up`` and ``dn`` overlap at the zero-charge skew
   * - ``prediction_misses``
     - checked seeds whose end-code error missed the prediction by over 0.5 ps
   * - ``hold_drift_worst_ps``, ``alternation_worst_ps``
     - settling checks, worst over the nominal deck and the seeds
   * - ``cpu_min``, ``wall_min``
     - CPU time of every ngspice run, and the bench's wall time

The bench also writes ``offset_table.csv`` in its run folder, with one row for the nominal deck
(seed 0) and each seed: the error at code 8, the trim step, the threshold, the end code, the
predicted and the checked error, the settling checks, the CPU seconds and the staircase itself.

Running
-------

Run one corner with ``make offset CORNER=ss_hot`` (``tt`` when none is given). The bench runs four
ngspice processes at a time, one thread each. A corner takes about 180 CPU-minutes (six to seven
a deck), far over the architecture's 5, so the bench is a make target and is not in the
configuration that CI runs, and the row stays open in ``signoff/pending``.

Results
-------

No corner has been run through all 20 seeds. The figures below are on the schematic.

**Final pump, tt.** A run of the bench's measurement alone on the nominal devices and seeds 1 to
7 (``Runner.measure`` from ``benches/offset.py``, the pump with its compensated follower, as
committed with this guide) gave:

.. list-table::
   :header-rows: 1

   * - Seed
     - Error at code 8 (ps)
     - Trim step (ps a code)
     - Sampler (ps)
     - Window (ps)
     - End code
     - Predicted error (ps)
   * - nominal
     - +0.31
     - +1.77
     - -1.11
     - -6.8 to +6.8
     - 8
     - +0.31
   * - 1
     - +0.22
     - +1.88
     - +1.08
     - -6.9 to +13.1
     - 8
     - +0.22
   * - 2
     - +14.70
     - +1.80
     - +13.12
     - +2.3 to beyond +16
     - 8
     - +14.70
   * - 3
     - -2.12
     - +2.02
     - -6.88
     - -13.2 to +4.3
     - 6
     - -6.17
   * - 4
     - +18.99
     - +1.84
     - +13.42
     - +7.1 to beyond +16
     - 5
     - +13.48
   * - 5
     - +3.96
     - +1.78
     - +3.34
     - -3.2 to +13.3
     - 8
     - +3.96
   * - 6
     - -2.27
     - +1.90
     - -6.95
     - -13.3 to +3.2
     - 6
     - -6.08
   * - 7
     - -5.16
     - +2.61
     - +1.16
     - -6.8 to +6.9
     - 10
     - +0.07

The run took 63 CPU-minutes for the eight decks. Seed 7's charge had not settled (it drifted by
2.55 ps over the hold cycles and alternated by 7.7 ps between cycles), so the whole bench would
stop at it. No end code was checked by a run.

The nominal deck settles, with the charge a cycle steady within 0.26 ps of skew over the hold
cycles and alternating by under 0.7 ps between cycles. The seeds show that the detector, not the
pump, now sets the error: where the error at code 8 is large, the ``late`` sampler and the window
have moved with it, and where the sampler lies away from zero the trim moves the error toward
it. The pump alone gives 2.75 ps sigma at tt over 20 seeds (pump bench pulsed deck, 51 ps
pulses), far less than the spread here.

**Earlier pump, ss_hot.** The first runs of the bench, on the pump before its follower was
compensated, gave the table below at ss_hot (nominal and seeds 1 to 7, 14 and 18 settle cycles,
read from the runs with the bench's own functions). The follower settled at ss_hot but oscillated
at tt and ff_cold, so those corners gave no figure.

.. list-table::
   :header-rows: 1

   * - Seed
     - Error at code 8 (ps)
     - Trim step (ps a code)
     - Sampler (ps)
   * - nominal
     - +1.89
     - +2.99
     - -1.03
   * - 1
     - +7.61
     - +3.06
     - +2.18
   * - 2
     - -9.88
     - +2.78
     - beyond -9.4
   * - 3
     - -1.46
     - +3.26
     - beyond -9.4
   * - 4
     - +12.47
     - +3.68
     - +1.05
   * - 5
     - +10.71
     - +2.98
     - +3.24
   * - 6
     - -10.25
     - +3.50
     - beyond -9.4
   * - 7
     - +7.72
     - +2.90
     - beyond +9.4

Known problems
--------------

The detector's samplers and its t0 and t5 paths are built of 1 to 4-fin devices, and their
mismatch moves the ``late`` threshold and the window by up to about 13 ps. The trim steps toward
that threshold, so it helps only where the sampler sits near t0. The detector must be sized for
about 1 ps sigma on these paths, as the architecture budgets, before the row can be met.

A corner costs about 180 CPU-minutes. Each deck holds about 700 devices and runs 44 to 50 cycles
from a power-up, at about 10 ms a Newton iteration.
