Offset bench
============

The offset bench measures the static phase error that device mismatch leaves in the locked loop,
after the sink-current trim has stepped as the control logic steps it. In lock the pump's net
charge a cycle is zero, so the static error is the skew of t5 against t0 at which that charge
crosses zero. The bench finds this skew for the nominal devices and for 20 fixed mismatch seeds
and holds the specification's row for the static phase error under mismatch: the worst of seeds
1 to 20 after the trim (``spe_worst_ps``) must be at most 6 ps at every corner. It runs in CI at
tt, ss_hot and ff_cold.

Testbench
---------

Only the blocks that set the static error are in the deck:

- the detector's core ``dll_pfd``: the t0 and t5 receivers and their fan-out, the PFD with its
  reset and clear paths, the ``late`` and window samplers and the ``up`` and ``dn`` output gates,
- the tap samplers ``dll_sample``, with ``t1`` to ``t4`` held at the locked pattern (0011),
  because their clocks load the t0 drivers ``c0s`` and ``c0w``,
- the pump ``dll_cp`` with its replica servo and dump follower, its enable and its trim legs
  on the sink and the replica sink, set from the 7-bit trim code as the logic decodes it,
- the bias block ``dll_bias``, which makes ``vbcp`` for the pump,
- the t0 and t5 tap buffers ``dll_tap``.

The guard decode (``dll_guard``) and the reference divider (``dll_div``) are left out. In lock
the guard reads 0011 and holds ``pass`` high and ``long`` and ``short`` low, so the deck holds
these three inputs of the output gates at those levels through 1 kOhm, about the output
resistance of the guard's 2-fin gates. The output gates themselves are in the deck, so ``up`` and
``dn`` pass through the same devices as in the loop. The decode's inputs on ``tq1`` to ``tq4``
and the divider's clock on ``divclk`` are replaced by their gates (table below). The deck holds
504 MOS against 599 when it held the whole detector.

The tap samplers stay because gates of their size do not stand in for their clocks. In nominal
start-up decks at tt (the power-up of the bench, 28 cycles) the whole detector with the divider
gave a zero-charge skew of +0.36 ps, the whole detector with the divider's clock gates +0.38 ps,
the core with the real samplers and the held guard outputs +0.35 ps, and the core with gates in
place of the samplers' clocks +0.51 ps. The held guard outputs and the divider's clock gates
therefore move the zero by under 0.03 ps, and the samplers' clock gates by +0.13 ps.

A source holds ``vctrl``, and the charge that it takes in over a period centred on each t0 edge
is the pump's net charge in that cycle. The stages are not in the deck. Each tap buffer's input
node (``n0``, ``n5``) is driven with the edges of the nominal stage that drives it in the line,
replayed from a pwl source through 1 kOhm. The node is loaded as the line loads it, and the tap
outputs and the detector's outputs are loaded as the top level loads them. These loads are read
from the netlists when the bench starts, so a resized stage, tap or combiner needs no change to
the bench:

.. list-table::
   :header-rows: 1

   * - Node
     - Load, from
     - Taken as
   * - ``n0``, ``n5``
     - ``dll_line``: the next stage's input and the node's wire
     - each gate of the next stage on the node, at its own size, with drain and source on its
       bulk, and the wire capacitor
   * - ``t0``, ``t0b``, ``t5``, ``t5b``
     - ``dll_top``: the combiner's pair on the tap and the wire
     - the same, for the combiner's devices
   * - ``c0s``, ``c0w``, ``pass``, ``long``, ``short``
     - ``dll_pd``: wires
     - the wire capacitors
   * - ``tq1`` to ``tq4``, ``tq3b``
     - ``dll_pd`` and ``dll_top``: the guard decode's inputs and the wires
     - each gate of the decode on the node, at its own size, with drain and source on its bulk,
       and the wire capacitors
   * - ``divclk``
     - ``dll_top``: the clock of ``dll_div``
     - the same, for the divider's first flop
   * - ``up``, ``dn``, ``vctrl``, ``vbcp``, ``late``, ``inwin`` and the other detector and pump
       nodes
     - ``dll_top``: wires
     - the wire capacitors

The stage edges are measured once a corner on a nominal line deck (the shared line deck, with
the bias block, the combiner and the detector's receivers) at the bench's band and ``vctrl``, three
reference periods long. Each rising and falling edge of ``n0`` and ``n5`` in the last whole period
is kept as eight points from 2 % to 98 % of the swing, with the node's high time. At tt (band 1,
0.35 V) the stage edges rise in about 167 ps and fall in about 144 ps from 20 to 80 % of the
supply. The bench checks that the replayed edges at ``n0`` and ``n5`` keep these slews within
10 % (``slew_gap_pct``).

The band is the one whose line is nearest one period from below at mid-supply, found by a binary
search with line bench decks, and ``vctrl`` is held at mid-supply.

Mismatch is a threshold offset on every device of the pump, the bias block, the detector's core
and samplers and the two tap buffers, drawn with a sigma of 25 mV over the square root of the fin
count by the mismatch helper (seeds 1 to 20, NumPy's default generator), in that order. The guard
decode and the divider are drawn between the samplers and the tap buffers but not placed, so the
pump, bias block and tap buffers of a seed keep the offsets that they had when the deck held the
whole detector. The detector's own devices are drawn in the order of ``dll_pfd`` and
``dll_sample``, which differs from that of the former single cell, so each seed's detector
offsets changed with the split. A stage's own delay offset is line spread and is read by the spur
bench.

Start
-----

The nominal deck runs once a corner from a power-up (``uic``, supply ramped over 100 ps): 16
cycles with the pump disabled while its servo and follower settle, 6 cycles with it enabled at
zero skew, then two cycles at -12 ps and two at +12 ps, and two at zero. The voltage of every node
at its end is kept, and the hold and staircase pairs give the nominal zero-charge skew and the
charge slope (about 10.5 aC/ps at tt) that every read uses.

Every other deck solves its operating point from those voltages in two ways at once. The detector
and the tap buffers are held at them (``.ic``), so the detector starts in its settled idle state.
The pump and the bias block take them only as a first guess (``.nodeset``), so a seed's servo and
follower start at their own balance, not at the nominal one. Holding every node left some seeds
ringing or creeping for tens of cycles (design failures), and a guess for every node left the dump
node 25 mV off and 9.7 fC in the first cycle. Where a read runs at a code other than 64, where no leg
conducts, each trim leg that the code turns on starts from the voltages of the base sink beside
it, node by node at the same place down the stack, because the operating point otherwise falls
back on gmin stepping.

The first cycle from that start lies within about 1 aC of the settled charge for most seeds, but up
to 8 aC away for some, so every read keeps one start cycle before its pair. In ten-cycle decks from
that start at tt (seeds 1, 4, 5, 10 and 13, each at a code and skew that its walk read) the pair
after the start cycle agreed with the mean of cycles 5 to 10 within 0.1 ps of skew, while the start
cycle lay up to 8 aC away (seed 13 at code 4). While the deck held the reference divider, its
clock load moved with the divider's state and gave the charge a pattern of up to about 4 aC that
repeated every four cycles. Every read saw the same phase of it, which put a pair within about
0.1 ps of the four-cycle mean. The divider's clock gates in its place hold one load.

The bench checks the start. The nominal zero-charge skew from its own operating point must lie
within 0.5 ps of the power-up's (``start_gap_ps``), and the power-up's last two hold pairs must
agree within 0.5 ps of skew.

A deck that ngspice does not complete at a 5 ps maximum step is run again at 2 ps. Only the last
start's ngspice messages reach the bench's output, because signoff voids a run whose output holds
an ngspice error line. The messages of a start that a later one replaced stay in its own log file.

Pump settling check
-------------------

Before its reads every seed's pump and bias block run alone for 80 ns with the pump idle (``up``
and ``dn`` low, ``vctrl`` held, code 64, 50 ps step, 10 ps where that stops), from the nominal
voltages. A seed whose ``rep``, ``dump`` or servo output ``vbp`` in the pump still swings by more
than 0.5 mV peak to peak over the last 10 ns has no operating point to read, because its servo or
follower oscillates. It gets no static error, the bench prints its swing in the run's table and
fails after printing the figures of the other seeds. Stable seeds settle to under 0.01 mV. The
check costs 5 to 11 CPU-seconds a seed at tt. The swing is read by the function that reads the
pump bench's idle swing after its kick (``benches/lib/swing.py``), which fails a record with fewer
than 100 samples in the span or a wave that is not finite there.

Trim walk
---------

For each seed the bench steps the trim code as the logic does: from the reset code 64, four
codes a step toward the side that the centre sampler's ``late`` shows (late steps the code down),
at most twelve steps, then from the first reversal one code a step back, at most four codes.
``late`` is read at the zero-charge skew of every code that the walk reaches, and the walk stops
at the second reversal, the code where ``late`` flips back. The error there is the seed's error
after the trim. It is always a measured zero, never a predicted one. A code that the single-code
steps reach again keeps its first reads, as the logic's batch there reads the same ``late``
without jitter.

Every read is one deck at one code and one skew: a start cycle, then two cycles whose mean charge
gives the zero, with ``late`` on every cycle. Each cycle's charge window runs from half a period
before to half a period after the measured ``n0`` edge, which comes later than its scheduled time
by the replayed edge's delay into the tap input. That delay grows with the tap's load (about 68 ps
at ss_hot in the design review's trial of a line scaled by 3.6), so the deck ends 50 ps after the
last window as the nominal power-up's latest ``n0`` lag places it, rather than a fixed time after
the scheduled edge.

A code's zero comes from its reads in one of two ways. Where two reads of the code lie on either
side of the zero, the narrowest such pair gives it by straight-line interpolation, and a pair at
most 2 ps apart counts as a read near the zero. Otherwise the read with the least charge gives it
through the nominal charge slope. Near its zero the charge of a seed can rise twice as steeply as
the nominal slope (seed 16 at code 11 at tt: -12 aC at +1.50 ps and +15 aC at +2.88 ps), so a zero
from one read and the nominal slope overshoots, and the rereads of that code swung about its zero
six times in the CI run of 183cab3.

.. list-table::
   :header-rows: 1

   * - Read
     - Skew asked for at the tap inputs
   * - first at code 64
     - the nominal zero-charge skew
   * - again at the same code
     - the zero from the code's reads so far, moved at most 10 ps
   * - first at a new code
     - the last code's zero plus the nominal trim step times the codes between them
   * - again at the stop code
     - the zero from the code's reads so far

The edge source moves t5 by the skew asked for plus the gap between the source's skew and the one
that the tap inputs saw in the seed's last read, because the tap buffers' own mismatch shifts
them. A code is read again, up to three times, where its zero lies more than 0.5 ps from the
skew read and the ``late`` samples of the seed so far do not settle ``late`` there. A seed where no
read of a code comes within 10 ps gets no figure. The stop code is read again, up to four times,
until a read lies within 0.5 ps of its zero or two reads bracket it within 2 ps, so the figure
after the trim is from reads near it, and ``late_far_reads`` counts the codes where no read came
that close. Two reads of
``late`` that disagree stop the walk, as a batch without a majority leaves the logic's code in
place.

The nominal trim step is the nominal zero at code 76 less the one at code 64, divided by twelve
(``trim_step_ps``). Code 76 is read first at the code-64 zero and again while the zero lies beyond
that read's 10 ps.

The sampler's threshold lies between the highest skew at which ``late`` read 0 and the lowest at
which it read 1, over all the cycles of the seed. ``sampler_offset_sigma_ps`` is taken over the
seeds where that bracket is at most 3 ps wide, and ``sampler_bracketed_seeds`` counts them. The
walk's reads cluster near each code's zero, so a seed whose walk ends on its travel without a
flip has no bracket.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``spe_worst_ps``, ``spe_worst_seed``
     - largest magnitude after the trim over the seeds of 1 to 20 that have a figure (the
       specification's row), and its seed
   * - ``measured_seeds``, ``unsettled_seeds``, ``pump_swing_worst_mv``
     - seeds with a figure, seeds whose idle pump did not settle, and the largest swing of the
       settling check
   * - ``spe_sigma_ps``
     - standard deviation over the seeds after the trim
   * - ``spe_worst_pretrim_ps``, ``spe_sigma_pretrim_ps``
     - the same at code 64
   * - ``spe_nominal_ps``, ``spe_nominal_trimmed_ps``
     - nominal devices at code 64 and after the walk
   * - ``sampler_offset_sigma_ps``, ``sampler_bracketed_seeds``
     - the ``late`` sampler's threshold over the seeds
   * - ``trim_step_ps``
     - nominal static error change a code
   * - ``start_gap_ps``, ``slew_gap_pct``, ``alternation_worst_ps``, ``late_far_reads``
     - checks of the start, the replayed edges, the pairs and the reads
   * - ``stage_rise_slew_ps``, ``stage_fall_slew_ps``
     - the nominal stage edges into t5, 20 to 80 %
   * - ``cpu_s_per_cycle``, ``cpu_min``, ``wall_min``
     - ngspice CPU a counted cycle of the power-up and the reads, with their operating points and
       the lead-in and tail of every deck, CPU of every ngspice run, and the bench's wall time
   * - ``cycles_per_seed``, ``settling_cpu_s_per_seed``
     - mean cycles of a measured seed's reads, and mean CPU of the settling check

The run folder also holds ``offset_table.csv``, one row for the nominal devices (seed 0) and each
seed, with the error at code 64, the sampler bracket, the codes walked with their zeros and
``late`` reads, the stop and its reason, the settling check's swing, the CPU and, for a seed
without a figure, the reason.

Running
-------

Run one corner with ``make offset CORNER=ss_hot`` (``tt`` when none is given) or with ``signoff
sim signoff/iriedge.toml offset --corner ss_hot``. The bench runs ``IRIEDGE_WORKERS`` seeds at a
time (2 when unset), one ngspice process and one run folder each.

Results
-------

The figures below are on the schematic's transistors, with the 7-bit sign-magnitude trim, each from
``IRIEDGE_WORKERS=2 signoff sim signoff/iriedge.toml offset --corner CORNER`` with two workers, both
on the benches and netlists of cdd63ff. ff_cold was not run on this trim. With the former 4-bit trim
(3.1 % of Icp a code) the whole CI run of e7ed768 gave 4.15 ps at tt (seed 1) and 6.61 ps at ss_hot
(seed 18), and ff_cold had reached 5.14 ps (seed 4) after 13 seeds.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - Limit
   * - ``spe_worst_ps`` (seed)
     - 4.44 ps (4)
     - 5.10 ps (4)
     - at most 6 ps
   * - ``spe_sigma_ps``
     - 1.91 ps
     - 2.22 ps
     -
   * - ``measured_seeds``, ``unsettled_seeds``
     - 20, 0
     - 20, 0
     - 20, 0
   * - ``spe_worst_pretrim_ps``, ``spe_sigma_pretrim_ps``
     - 13.63, 4.70 ps
     - 16.56, 6.03 ps
     -
   * - ``spe_nominal_ps``, ``spe_nominal_trimmed_ps``
     - +0.36, -0.13 ps
     - +0.44, +0.07 ps
     -
   * - ``sampler_offset_sigma_ps`` (seeds)
     - 1.79 ps (19)
     - 2.13 ps (20)
     -
   * - ``trim_step_ps``
     - +0.44 ps
     - +0.65 ps
     - at most 1 ps (the architecture's)
   * - ``start_gap_ps``, ``slew_gap_pct``
     - -0.08 ps, 7.0 %
     - -0.16 ps, 5.4 %
     - 0.5 ps, 10 %
   * - ``alternation_worst_ps``, ``late_far_reads``
     - 0.39 ps, 0
     - 0.29 ps, 0
     -
   * - ``pump_swing_worst_mv``
     - 0.003 mV
     - 0.016 mV
     - 0.5 mV
   * - ``cycles_per_seed``, ``settling_cpu_s_per_seed``
     - 20.2, 9.9 s
     - 20.1, 8.3 s
     -
   * - ``cpu_s_per_cycle``, ``cpu_min``, ``wall_min``
     - 8.03 s, 64.2, 35.2
     - 6.82 s, 54.8, 30.6
     - the architecture's 7 CPU-minutes
   * - ``band``
     - 2
     - 0
     -

At tt seed 8 (-13.63 ps at code 64) ends its walk on the travel at code 84 with -4.21 ps, its
sampler at -2.0 ps, so the travel does not reach it there, and every other seed ends at a reversal.
At ss_hot every seed's walk ends at a reversal or, for seed 8, on a split read at code 84 beside its
sampler, never at an end of the code range. What is left after the trim is mostly the ``late``
sampler's own offset: the worst seed, 4, stops at code 63 with -5.10 ps, where its sampler lies at
-5.4 ps. The largest walk is seed 8's, from -16.56 ps at code 64 to -2.84 ps at code 84 in five
coarse steps, the whole travel. Near a code where a larger leg takes over from the smaller ones the
error can step by two to three codes' worth (seed 7, -4.77 ps at code 48 and -2.57 ps at code 49,
where the replica's Icp/8 leg gives way to the four below it). The waveforms of seed 4's reads show
the replica legs at work: the servo's ``vbp`` falls from 0.4884 V at code 64 to 0.4871 V at code 60
while the sink legs of seed 2 (codes 72 to 76) leave it at 0.4811 V, and ``late`` sits at the rail
on either side of each stop.

Known problems
--------------

The trim's travel of five coarse steps (20 codes) reaches 13 ps at ss_hot, but less at tt
and, from the former trim's 1.43 ps a 3.1 % step, about 7 ps at ff_cold. A longer travel lets a
sampler at the window edge walk the error out of the window in the logic bench (see the control
logic's guide), so a seed as far out before the trim as ss_hot's seed 8 (-16.56 ps) would not be
reached at tt or ff_cold.

The legs' own mismatch makes some single codes step by two to three codes' worth where a larger
leg replaces the smaller ones (codes 48 and 80, where the Icp/8 leg takes over, and 56 and 72,
where the Icp/16 leg does). The
walk reads ``late`` at every code, so such a step only widens what the trim leaves beside the
sampler at the seeds whose zero falls on it.

Where a code's zero lies within 0.5 ps of the sampler, the walk takes ``late`` from the read
nearest the zero, and that read can lie on either side of the sampler, so such a seed can stop a
code sooner or later from one run to the next. Reads of one seed at one code also differ by a
few aC beyond what their skews explain, so a zero is known to about 0.3 to 0.6 ps, about one
code at tt.

A read costs 20 to 30 CPU-seconds, and a seed needs five to eleven of them on the finer walk, so
the bench costs about 55 CPU-minutes a corner, far over the architecture's 7 (Bench CPU, Offset
bench). The deck now holds the twelve trim legs, 172 MOS of the pump's, which add to every read.
