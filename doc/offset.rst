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

- the phase detector ``dll_pd``, with ``t1`` to ``t4`` held at the locked pattern (0011) so that
  the false-lock guard passes the PFD,
- the pump ``dll_cp`` with its replica servo and dump follower, its enable and its 4-bit trim,
- the bias block ``dll_bias``, which makes ``vbcp`` for the pump,
- the t0 and t5 tap buffers ``dll_tap``.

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
   * - ``up``, ``dn``, ``vctrl``, ``vbcp``, ``late``, ``inwin`` and the other detector and pump
       nodes
     - ``dll_top``: wires
     - the wire capacitors

The stage edges are measured once a corner on a nominal line deck (the shared line deck, with
the bias block, the combiner and the detector's receivers) at the bench's band and ``vctrl``, three
reference periods long. Each rising and falling edge of ``n0`` and ``n5`` in the last whole period
is kept as eight points from 2 % to 98 % of the swing, with the node's high time. At tt (band 7,
0.35 V) the stage edges rise in about 142 ps and fall in about 132 ps from 20 to 80 % of the
supply. The bench checks that the replayed edges at ``n0`` and ``n5`` keep these slews within
10 % (``slew_gap_pct``).

The band is the one whose line is nearest one period from below at mid-supply, found by a binary
search with line bench decks, and ``vctrl`` is held at mid-supply.

Mismatch is a threshold offset on every device of the pump, the bias block, the detector and the
two tap buffers, drawn with a sigma of 25 mV over the square root of the fin count by the mismatch
helper (seeds 1 to 20, NumPy's default generator), in that order. A stage's own delay offset is
line spread and is read by the spur bench.

Start
-----

The nominal deck runs once a corner from a power-up (``uic``, supply ramped over 100 ps): 16
cycles with the pump disabled while its servo and follower settle, 4 cycles with it enabled at
zero skew, then two cycles at -12 ps and two at +12 ps, and two at zero. The voltage of every node
at its end is kept, and the hold and staircase pairs give the nominal zero-charge skew and the
charge slope (about 10.5 aC/ps at tt) that every read uses.

Every other deck solves its operating point from those voltages in two ways at once. The detector
and the tap buffers are held at them (``.ic``), so the detector starts in its settled idle state.
The pump and the bias block take them only as a first guess (``.nodeset``), so a seed's servo and
follower start at their own balance, not at the nominal one. Holding every node left some seeds
ringing or creeping for tens of cycles (design failures), and a guess for every node put the
detector in another state. Where a read runs at a code other than 8, each trim leg that the code
turns on starts from the voltages of the leg that conducts at code 8, and each leg that it turns
off from those of an open leg, because the operating point otherwise falls back on gmin stepping.

The first cycle from that start lies within about 1 aC of the settled charge for most seeds, but
up to 8 aC for some (seed 5 at code 6 at tt), so every read keeps one start cycle before its pair.
In ten-cycle decks from that start at tt (seed 1 at code 8, seed 5 at code 6) the pair after the
start cycle agreed with the mean of cycles 5 to 10 within 0.1 ps of skew. The detector's reference divider gives the charge a pattern of about 4 aC that
repeats every four cycles, and every read sees the same phase of it, which puts a pair within
about 0.1 ps of the four-cycle mean.

The bench checks the start. The nominal zero-charge skew from its own operating point must lie
within 0.5 ps of the power-up's (``start_gap_ps``), and the power-up's two hold pairs must agree
within 0.5 ps of skew.

A deck that ngspice does not complete at a 5 ps maximum step is run again at 2 ps. Only the last
start's ngspice messages reach the bench's output, because signoff voids a run whose output holds
an ngspice error line. The messages of a start that a later one replaced stay in its own log file.

Pump settling check
-------------------

Before its reads every seed's pump and bias block run alone for 80 ns with the pump idle (``up``
and ``dn`` low, ``vctrl`` held, code 8, 50 ps step, 10 ps where that stops), from the nominal
voltages. A seed whose ``rep``, ``dump`` or servo output ``vbp`` in the pump still swings by more
than 0.5 mV peak to peak over the last 10 ns has no operating point to read, because its servo or
follower oscillates. It gets no static error, the bench prints its swing in the run's table and
fails after printing the figures of the other seeds. Stable seeds settle to under 0.01 mV. The
check costs 6 to 11 CPU-seconds a seed at tt.

Trim walk
---------

For each seed the bench steps the trim code as the logic does: from the reset code 8, one code a
step toward the side that the centre sampler's ``late`` shows (late steps the code down), at most
four steps, and never past the first reversal. ``late`` is read at the zero-charge skew of every
code that the walk reaches, and the walk stops at the code where ``late`` flips. The error there
is the seed's error after the trim. It is always a measured zero, never a predicted one.

Every read is one deck at one code and one skew: a start cycle, then two cycles whose mean charge
gives the zero from the nominal charge slope, with ``late`` on every cycle. The deck ends just after
its last cycle's charge window.

.. list-table::
   :header-rows: 1

   * - Read
     - Skew asked for at the tap inputs
   * - first at code 8
     - the nominal zero-charge skew
   * - again at the same code
     - the zero from the read before, moved at most 10 ps
   * - first at a new code
     - the last code's zero plus the nominal trim step
   * - again at the stop code
     - the zero from the read before

The edge source moves t5 by the skew asked for plus the gap between the source's skew and the one
that the tap inputs saw in the seed's last read, because the tap buffers' own mismatch shifts
them. A code is read again, up to three times, where its zero lies more than 0.5 ps from the
skew read and the ``late`` samples of the seed so far do not settle ``late`` there. The bench fails
a seed where no read of a code comes within 10 ps. The stop code is read again until a read lies
within 0.5 ps of its zero, so the figure after the trim is always from a read near it. Two reads of
``late`` that disagree stop the walk, as a batch without a majority leaves the logic's code in
place.

The nominal trim step is the nominal zero at code 12 less the one at code 8, divided by four
(``trim_step_ps``). Code 12 is read first at the code-8 zero and again while the zero lies beyond
that read's 10 ps.

The sampler's threshold lies between the highest skew at which ``late`` read 0 and the lowest at
which it read 1, over all the cycles of the seed. ``sampler_offset_sigma_ps`` is taken over the
seeds where that bracket is at most 3 ps wide, and ``sampler_bracketed_seeds`` counts them. The
walk's reads cluster near each code's zero, so a seed whose walk ends after four steps without a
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
     - the same at code 8
   * - ``spe_nominal_ps``, ``spe_nominal_trimmed_ps``
     - nominal devices at code 8 and after the walk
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
seed, with the error at code 8, the sampler bracket, the codes walked with their zeros and
``late`` reads, the stop and its reason, the settling check's swing, the CPU and, for a seed
without a figure, the reason.

Running
-------

Run one corner with ``make offset CORNER=ss_hot`` (``tt`` when none is given) or with ``signoff
sim signoff/iriedge.toml offset --corner ss_hot``. The bench runs ``IRIEDGE_WORKERS`` seeds at a
time (2 when unset), one ngspice process and one run folder each.

Results
-------

The figures are on the schematic's transistors. The tt column is from ``signoff sim
signoff/iriedge.toml offset --corner tt`` with two workers on the bench of bc0c75b, and the
ff_cold column from the whole CI run of abc8128 (two workers). In that CI run the tt figures came
out the same as below, with 55.0 CPU-minutes and 8.0 CPU-seconds a cycle.

The ss_hot run of the same CI run stopped at seed 18, which found no zero-charge skew within
10 ps of the last of its four reads at code 8, so ss_hot has no figure. Before it stopped, the
nominal devices gave +2.36 ps at code 8 and -0.93 ps after the walk, and seeds 0 to 17 read up to
+15.15 ps after the trim (seed 4, its sampler at +16.7 ps), so ss_hot misses the row as tt does.
Seed 9 shows how far a seed's first reads can lie from its settled charge: its first zero at code
8 was +46.2 ps and its read there +27.7 ps.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ff_cold
     - Limit
   * - ``spe_worst_ps`` (seed)
     - 14.35 ps (4)
     - 14.62 ps (4)
     - at most 6 ps
   * - ``spe_sigma_ps``
     - 7.75 ps
     - 6.96 ps
     -
   * - ``spe_worst_pretrim_ps``, ``spe_sigma_pretrim_ps``
     - 20.95, 8.98 ps
     - 17.72, 7.85 ps
     -
   * - ``spe_nominal_ps``, ``spe_nominal_trimmed_ps``
     - +0.84, -0.97 ps
     - +0.44, -0.83 ps
     -
   * - ``sampler_offset_sigma_ps`` (seeds)
     - 7.12 ps (17)
     - 6.90 ps (18)
     -
   * - ``trim_step_ps``
     - +1.80 ps
     - +1.42 ps
     -
   * - ``start_gap_ps``, ``slew_gap_pct``
     - +0.03 ps, 3.0 %
     - -0.08 ps, 1.9 %
     -
   * - ``stage_rise_slew_ps``, ``stage_fall_slew_ps``
     - 141.9, 131.7 ps
     - 143.7, 136.5 ps
     -
   * - ``alternation_worst_ps``, ``late_far_reads``
     - 18.9 ps (seed 7), 0
     - 13.9 ps, 0
     -
   * - ``cpu_s_per_cycle``, ``cpu_min``, ``wall_min``
     - 9.28 s, 61.4, 36.4
     - 8.28 s, 52.7, 30.3
     - the architecture's 7 CPU-minutes

At tt (band 7) the walk stopped on a reversal for 15 seeds and after its four steps for 5. The
seeds whose error after the trim exceeds 6 ps are 2 (+9.3 ps), 3 (-6.8), 4 (+14.4), 6 (-6.6),
9 (+9.1), 11 (-10.6), 12 (-13.6), 17 (+8.3), 19 (+11.5) and 20 (-8.2). In every one of them the
``late`` threshold lies several ps from zero (seed 4 at +15.0 ps, seed 12 at -11.4 ps), and the
walk stops where the error meets it. The trim can only take the error to the sampler, so the
detector, not the pump, sets the row.

The run costs about nine times the architecture's 7 CPU-minutes. A seed took 93 to 275
CPU-seconds (11 to 29 cycles in 3 to 9 decks), and the power-up, the trim step and the stage
edges about 8 CPU-minutes together.

Known problems
--------------

The detector's samplers and its t0 and t5 paths are built of 1 to 4-fin devices, and their
mismatch moves the ``late`` threshold by several ps. The trim steps toward that threshold, so it
helps only where the sampler sits near t0. The detector must be sized for about 1 ps sigma on
these paths, as the architecture budgets, before the row can be met.

The seeds' reads are not all settled. Every deck of a seed starts from the nominal devices'
settled state, and a seed's servo and follower settle from there by a factor of about 0.2 a
cycle, or ring by about -0.6 a cycle, so the pair after one start cycle can lie 1 to 2 ps of skew
from the settled charge, and much more where it rings (seed 7 alternated by 18.9 ps in one pair).
The signs are in the tt table: the first zero at code 8 from the ±12 ps pairs and the read at
code 8 differ by up to 8.3 ps (seed 17), and the zeros along some walks are not monotonic in the
code (seed 17: -2.1, +4.2, +3.5 ps at codes 8, 9 and 10). The walk's decisions and the figures
therefore carry errors of a few ps for some seeds. Starting each deck of a seed from that seed's
own settled state (the last deck's end state) is the planned fix and has not been tried.

A cycle costs 6 to 9 CPU-seconds although the deck holds only the detector (about 350 devices),
the pump (about 170), the bias block and two tap buffers. Each BSIM-CMG device evaluation costs
about 10 us and the 5 ps maximum step gives at least 250 time points a cycle, so the deck cannot
be much cheaper a cycle. The cost a corner comes from the cycles that the walk needs, 19 a
seed on average at tt.
