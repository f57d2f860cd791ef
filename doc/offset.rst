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
while it shows it early, takes the first step of a reversal back and then freezes. It holds at
code 0 and 15, and a step that leaves the window is undone and freezes the code. In a noiseless
simulation every sample of a batch reads alike, so the bench applies the rule to the error at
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

Run one corner with ``signoff sim signoff/iriedge.toml offset --corner tt``, or outside signoff
with ``make offset CORNER=ss_hot``. The bench runs four ngspice processes at a time, one thread
each.

Results
-------

No corner has completed all 20 seeds, so the bench gives no ``spe_worst_ps`` yet and the row
stays open. The table gives what was measured on the schematic, by ``signoff sim`` runs of the
bench with 14 settle cycles and code-12 skews up to 12 ps, which stopped at their first
unmeasurable seed. Seeds 4 to 7 at ss_hot were read from the
same run's waveforms with the bench's own functions, after the window and threshold reading had
been made to accept a mixed pair and a window edge beyond the staircase. ff_cold was not run.

.. list-table::
   :header-rows: 1

   * - Seed
     - Corner
     - Error at code 8 (ps)
     - Trim step (ps a code)
     - Sampler (ps)
     - End code
     - Predicted error (ps)
     - Hold drift (ps)
   * - nominal
     - tt
     - +0.99
     - +1.53
     - -1.11
     - 7
     - -0.54
     - +2.14
   * - nominal
     - ss_hot
     - +1.89
     - +2.99
     - -1.03
     - 8
     - +1.89
     - +0.20
   * - 1
     - ss_hot
     - +7.61
     - +3.06
     - +2.18
     - 7
     - +4.55
     - +0.03
   * - 2
     - ss_hot
     - -9.88
     - +2.78
     - -13.2
     - 7
     - -12.66
     - -1.33
   * - 3
     - ss_hot
     - -1.46
     - +3.26
     - -13.2
     - 5
     - -11.23
     - +0.37
   * - 4
     - ss_hot
     - +12.47
     - +3.68
     - +1.05
     - 5
     - +1.42
     - +0.59
   * - 5
     - ss_hot
     - +10.71
     - +2.98
     - +3.24
     - 6
     - +4.76
     - +0.25
   * - 6
     - ss_hot
     - -10.25
     - +3.50
     - -13.2
     - 8
     - -10.25
     - +2.08
   * - 7
     - ss_hot
     - +7.72
     - +2.90
     - +13.2
     - 9
     - +10.62
     - +0.53

Seeds 4 and 5 come from a later run of the bench's measurement alone (seeds 2, 4, 5 and 6, 18
settle cycles and the code-12 skews up to 24 ps), because in the first their zero-charge skew at
code 12 lay near +25 ps, beyond the trim segment's reach. That run gave seeds 2 and 6 within
0.15 ps of the table. A sampler given as 13.2 ps lies somewhere between the pairs at 9.4 and 16.7 ps. No end
code was checked by a run. The nominal PFD overlap at the zero-charge skew is 50 ps at tt and
68 ps at ss_hot, and the charge rises by 11.7 and 10.7 aC a ps of skew.

Over seeds 1 to 7 at ss_hot the error at code 8 spreads by about 10 ps (sigma), against 1.8 ps in
the architecture's budget, and the ``late`` sampler lies 10 to 13 ps from t0 in four of the seven.
Because the trim moves the error toward that sampler, it makes seeds 2, 3 and 7 worse. Over the
seven seeds the worst predicted error after the trim is 12.5 to 12.7 ps (seed 2, in the two runs),
against 12.5 ps (seed 4) before it. Both must
be resolved in the pump and the detector before the row can be met.

Each deck (nominal or seed, 44 cycles) took 345 to 382 CPU-seconds at ss_hot and 353 to 425 at tt
on the shared machine, and 430 to 464 at ss_hot with 50 cycles, so a corner of 21 decks of 50 cycles, the band search and five checks takes
about 180 CPU-minutes, against the architecture's 5. The configuration gives the bench 120 minutes of
wall time, which four workers need at one corner.

Known problems
--------------

The pump's dump follower oscillates at tt and ff_cold, so the bench cannot measure the static
error there. Decks with nominal devices and the pump disabled (band 7 at tt, 2 at ss_hot and 20
at ff_cold, ``vctrl`` at mid-supply, 24 cycles) show:

.. list-table::
   :header-rows: 1

   * - Corner
     - ``dump`` against ``vctrl`` after 18 ns
     - Servo replica against ``vctrl``
   * - tt
     - oscillates about 40 mV either way with a period of about 3 ns, with no decay to 37 ns
     - within 1 mV from 17 ns
   * - ss_hot
     - settles to -4 mV by 12 ns
     - within 1 mV from 17 ns
   * - ff_cold
     - oscillates about 65 mV either way with a period of about 2 ns, slowly growing
     - within 1.2 mV from 13 ns

The same tt deck integrated with gear instead of trap oscillates alike, so the oscillation is not
an artefact of the integration method. With the pump enabled in the nominal tt deck, it locks to
half the reference frequency and the charge alternates by about 370 aC from one cycle to the
next, falling to about 180 aC over 30 cycles. That is about 32 ps of skew at the measured
11.7 aC a ps, and it would move ``vctrl`` by about 1.7 mV every cycle on the 0.22 pF loop
capacitor. The mean of each pair of cycles is smooth for the nominal devices, but with mismatch
the oscillation no longer locks to two cycles. The first four tt seeds gave pair means that do
not rise steadily with the skew, with slopes of 28 to 83 aC a ps, so no static error could be read
from them. The follower needs more phase margin before the bench can give the row at tt and
ff_cold.
