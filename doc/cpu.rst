Bench CPU
=========

A whole CI run must stay within 150 CPU-minutes, so that it finishes within the CI time limit on
two cores. Every bench prints ``cpu_min`` and ``wall_min``. The loop bench and the model bench
also print the CPU of each of their decks, a cycle for the transients, so that the cost of a
change in cycle counts or time step can be worked out before it is run.

CPU-seconds depend on the load of the machine. The figures below were taken on a shared machine
with a load average of 7 to 8 on 8 cores, where two runs of the same model bench at tt (1204dd3
and 352eb8f, whose decks are the same) took 3.75 and 4.36 CPU-minutes. Compare figures of one
load only.

Loop bench
----------

The loop bench runs four groups of decks, one after the other:

1. line decks at the preset voltage for the band search and near the start point (one rising
   edge each, stopped once it reaches t5),
2. the whole loop from power-up with the pump held off, to read how far ``vctrl`` moves while the
   supply comes up, so that the main run starts with the line 5 % short when the pump is enabled,
3. the whole loop from the same power-up, through lock and the -2 % period step,
4. the model part: the pump, PD and sixteen line decks that give the model's parameters, then
   the model's own step response in Icarus. Line decks that the band search and the start point
   have run already are not run again, which leaves 12 decks at tt, 10 at ss_hot and 14 at
   ff_cold.

The cycle counts of the loop deck and the reasons for them are given in the loop bench guide.
Two figures show their margin. ``spe_settled_cycles`` is the number of cycles from lock to the
first 16-cycle window after which every window drifts less than the limit, and
``spe_spare_cycles`` is the number of cycles from the end of that window to the end of the
static-error window. A spare count near zero means that the step must come later. The CPU of
each group is printed as follows:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Meaning
   * - ``line_deck_cpu_s``
     - CPU of the band search and start-point line decks, a deck
   * - ``power_up_cpu_s_per_cycle``
     - CPU of the power-up run over its reference cycles
   * - ``loop_cpu_s_per_cycle``
     - CPU of the whole loop deck over its reference cycles
   * - ``transistor_cpu_min``
     - CPU of the first three groups
   * - ``model_cpu_min``
     - CPU of the model part

Where the CPU goes
~~~~~~~~~~~~~~~~~~

In the CI run of 183cab3 the loop deck took 80 % of the bench at every corner: 78 cycles at
11.4 CPU-seconds a cycle at tt (14.8 CPU-minutes of 18.6), 139 cycles at 8.6 at ss_hot (19.9 of
25.8) and 64 cycles at 22.6 at ff_cold (24.1 of 30.4). The power-up took 1.8, 2.8 and 2.2
CPU-minutes, the model part 1.5, 2.3 and 3.1, and the band search and start point 0.6 to 1.1. The
loop deck's time points are set by its maximum step (3.85 ps on average at the 4 ps of tt, 1.96
ps at the 2 ps of ff_cold), and ngspice spends nearly all of its time in the devices' matrix
loads, so a deck's CPU follows its simulated time.

Most of a run is fixed by the loop itself: the pump's enable once the dump follower has
settled, the acquisition from a 5 % short start, the 32 lock cycles, which bring the step no
earlier than cycle 54 at tt, 62 at ss_hot and 48 at ff_cold, and the step's settling. At ff_cold
the loop deck's 2 ps step alone keeps the bench near twice its target, because 60 cycles at the
CPU a cycle of 183cab3 cost 22.4 CPU-minutes.

Cuts
~~~~

Each change was run at all three corners and compared with the CI run of 183cab3, whose figures
are given in the loop bench guide. The CPU is ngspice's own, and it depends on the load of the
shared machine. The same line decks took up to twice their CPU of the CI run, and the loop deck
at ss_hot took 12.4 CPU-seconds a cycle against 8.6, so the table also gives each run's cost at
the CPU a cycle and a deck of the CI run.

.. list-table::
   :header-rows: 1

   * - Change
     - Cost before
     - Cost after
     - Figures that move
   * - Cycle counts from the CI run's margins: the step at cycle 56, 70 and 50 in place of 60,
       103 and 54, and 14, 20 and 10 cycles after it in place of 18, 36 and 10
     - 78, 139 and 64 loop cycles
     - 70, 90 and 60 loop cycles
     - ``spe_ps`` -0.010, -0.003 and 0.000 ps, ``period_spread_ps`` -0.006, -0.004 and 0.000 ps,
       ``spe_drift_ps_per_cycle`` up to 0.003 ps a cycle (limit 0.05). At tt, where the
       step comes while the error still moves by 0.01 ps, ``k_long`` -0.0003, ``bw_mhz`` -0.04
       MHz, ``step_settle_ns`` +0.013 ns and ``model_error_pct`` -0.14 points. At ss_hot and
       ff_cold the step's figures move by at most 0.003 ns, 0.0001 and 0.002 MHz.
       ``lock_ns``, ``power_mw`` and ``step_error_ps`` stay as they were.
   * - The power-up stopped at three quarters of the pump's enable, where ``vctrl`` lay within
       0.05 mV of its value at the enable in the CI run
     - 9.6, 16 and 8 cycles
     - 7.2, 12 and 6 cycles
     - ``power_up_shift_mv`` -0.006, +0.048 and -0.016 mV, ``start_error_pct`` -0.003,
       +0.014 and -0.004 points. Withdrawn: on the pump code of band 5 the follower was
       still 11.9 mV from ``vctrl`` at 7.5 ns at ff_cold, so the power-up again ends at the
       enable (failure notes)
   * - Line decks of the band search and start point reused by the model part
     - 16 model decks
     - 12, 10 and 14 model decks
     - none, because the decks are the same text
   * - Line decks at a 10 ps maximum step (tt, the 16 model decks)
     - 5 ps
     - stopped
     - band 0 at 0.200 V stopped with "timestep too small" on ``ref_b`` at 1.735 ns, and its
       gmin-stepping start at 1.395 ns. The change was dropped.
   * - The ff_cold power-up and loop decks at a 3 ps maximum step (4dcf22b)
     - 27.2 CPU-seconds a cycle, 34.6 CPU-minutes
     - 17.0 CPU-seconds a cycle, 24.7 CPU-minutes
     - ``k_long`` 0.364 to 0.390, ``bw_mhz`` 58.7 to 64.3 MHz (over its limit of 64),
       ``step_settle_ns`` 5.82 to 5.40 ns, ``model_error_pct`` 16.3 to 25.2 % (over its limit of
       20), ``spe_ps`` +0.055 ps. The change was reverted.

.. list-table::
   :header-rows: 1

   * - Corner
     - CPU-minutes, 183cab3
     - CPU-minutes, this run
     - At the CPU a cycle and deck of 183cab3
     - Target
   * - tt
     - 18.6
     - 18.2
     - 16.4
     - 14
   * - ss_hot
     - 25.8
     - 24.5
     - 17.4
     - 14
   * - ff_cold
     - 30.4
     - 34.6
     - 28.1
     - 14

The last column counts the loop deck's and the power-up's cycles at the CI run's CPU a cycle,
the search decks at its CPU a deck, and the model part at its CPU less the decks that are now
shared. No corner reaches the target of 14. At tt and ss_hot about 13 CPU-minutes of loop deck
remain, set by the 32 lock cycles and the settling, and at ff_cold the 2 ps step doubles that.

Model bench
-----------

The model bench measures the model's parameters on the blocks (``block_cpu_min``), runs the lock
sweep and the two step responses in Icarus (``sweep_cpu_min``) and makes the random jitter
estimate (``noise_cpu_min``). The estimate is set by its two transients of the line, combiner and
buffer (5.3 reference cycles without kicks and 17.5 with them), which cost 5.3 CPU-seconds a
cycle at tt (``noise_cpu_s_per_cycle``, with the short ``.noise`` decks counted in). The cycles at
twice the charge used to run as a third transient of 6.3 cycles, and they now follow the first
kick cycles in the kick run. The kick count and the settling cycles set the estimate's
resolution and its checks, so they were not cut. The block runs are set by the sixteen line
decks and by the PD deck, which runs its kit flip-flops for seven reference edges. At ff_cold the
line, PD and kick decks all run at 2 ps, because the reference driver's node stopped the loop and
the kick run at 4 ps.

In the CI run of 183cab3 the bench took 4.89, 5.19 and 5.54 CPU-minutes at tt, ss_hot and
ff_cold. The block runs took 2.34, 3.10 and 2.72, of which the sixteen line decks took 99, 166
and 123 CPU-seconds by ngspice's own count (ss_hot with one deck's gmin-stepping restart). The
sweep took 0.16 to 0.31 and the noise estimate 2.39, 1.77 and 2.65. The line decks at a 10 ps
step, which would have cut about half of their time points, stopped on the reference driver's
node (Cuts, above), and the noise estimate's transients were left as they are, so the bench was
not changed and stays over its target of 3 at every corner. Its runs beside this change are
given under Measured cost, and they repeat every figure of the CI run (``rj_ps`` 3.72, 1.76 and
1.44 ps, ``lock_us`` 1.10, 1.30 and 1.10 us at tt, ss_hot and ff_cold).

Offset bench
------------

The offset bench's cost is set by the reads that its trim walks need. A read is one deck of the
detector, pump, bias block and two tap buffers at a 5 ps maximum step, with a start cycle and a
pair, 3.1 reference periods with its lead-in and tail. At tt such a deck takes about 1170 time
points and 3400 Newton iterations, and 26 of its 29 CPU-seconds go into device evaluation. Of the
deck's 570 transistors the detector holds 350, the pump with its servo and follower 165, the bias
block 23, the tap buffers 24 and the line and combiner loads 8. A seed needs one read for each
code of its walk, the reads that bring a code's zero near a read, and a settling check of its
idle pump. The nominal power-up, the trim step, the band search and the stage edges are paid once
a corner.

In the whole CI run of 183cab3 the tt run took 38.6 CPU-minutes. By ngspice's own count its parts
took:

.. list-table::
   :header-rows: 1

   * - Part
     - Decks
     - CPU-seconds
     - Share
   * - seed reads (seeds 1 to 20)
     - 91
     - 1948
     - 84 %
   * - nominal power-up (28 cycles)
     - 1
     - 139
     - 6 %
   * - pump settling checks
     - 21
     - 109
     - 5 %
   * - nominal walk and trim step
     - 5
     - 88
     - 4 %
   * - band search and stage edges
     - 6
     - 31
     - 1 %

A measured seed took 13.65 cycles (``cycles_per_seed``), 4.3 reads, against the 3.15 codes that
its walk visits on average.

Changes measured
~~~~~~~~~~~~~~~~

Each change below was held against the seeds' figures of the 183cab3 tt run, and a change was kept
only where every seed's error after the trim stayed within 0.3 ps of it. CPU-seconds of runs at
different machine loads do not compare, so time points and Newton iterations are given where the
load differed.

.. list-table::
   :header-rows: 1
   :widths: 22 40 28 10

   * - Change
     - Measured on
     - Cost and figure
     - Kept
   * - a code's zero from two reads that bracket it within 2 ps
     - the whole tt run of f2a8750 against 183cab3
     - 87 seed reads against 91 and 13.05 cycles a seed against 13.65; Newton iterations of all
       reads 5 % fewer (315 279 against 331 912); seed 16 from ten reads to five; every seed
       within 0.13 ps but seed 16, whose walk stopped a code sooner (below)
     - yes
   * - read decks that start 0.3 ns before the first edge, not 0.7 ns
     - 10 seeds of a tt run of 46a9b7c
     - 7 % fewer time points a read (1093 against 1173, seed 9 at code 8); the pair's charge at
       code 8 within 0.4 aC of the old decks (seeds 0, 7 and 9), but up to 4 aC away at other
       codes; seed 9 moved by -0.25 ps and the nominal by -0.47 ps after the trim
     - no
   * - the walk's codes one after the other in one deck, four cycles a code
     - seeds 12 and 16 at tt, one deck each at one skew
     - the first cycle after a code change lay 6 to 15 aC from the settled charge and the second up
       to 3.7 aC, so a code needs four cycles against a read's three; seed 12 at code 4, read 5 ps
       from its zero through the nominal slope, gave +9.85 ps against +9.49 ps
     - no
   * - a read of a start cycle and one cycle, not a pair
     - the 96 read decks of the 183cab3 tt run, read again
     - a third fewer cycles a read; the first cycle of a pair lies up to 0.29 ps from the pair's
       zero (0.22 ps at the 95th percentile)
     - no
   * - a read without its start cycle
     - the same decks
     - the start cycle lies up to 1.25 ps from its pair's zero (0.83 ps at the 95th percentile)
     - no
   * - the nominal power-up from an operating point, not a supply ramp
     - nominal devices at tt, 16 and 12 cycles
     - 129 and 93 CPU-seconds against 164 for the ramped 28 cycles at the same load; zero +0.905
       and +0.987 ps against +0.916 ps, drift +0.04 and -0.21 ps; the detector's reference divider
       ends with its three slow stages in other states, so every read would start at another
       phase of the divider's pattern
     - no

In the run with the bracketed zeros seed 16's zero at code 10 came out at +1.09 ps against +1.14 ps
before, 0.2 ps under its sampler. Its nearest read lay at +1.34 ps, above the sampler, and read
``late`` high, so the walk reversed there and stopped at +1.09 ps, where the 183cab3 run had read at
+0.76 ps, seen ``late`` low and stepped on to code 11 (+2.35 ps). Both follow the bench's rule that
a read within 0.5 ps of the zero gives the walk its ``late``. Reads of one seed at one code also
differ by more than their skews explain. Seed 7 at code 8 took -5.2 aC a cycle at -7.11 ps in the
183cab3 run and +1.0 aC at -7.21 ps in this one, so its zero before the trim moved from -6.63 to
-7.29 ps, and single pairs alternate by up to 9 aC (seed 7 at code 10, +7.1 and -1.9 aC). At tt one
read's zero is therefore known to about 0.3 to 0.6 ps, the size of the 0.3 ps that a change may move
a seed. The run's CPU (45.9 CPU-minutes, 8.76 CPU-seconds a cycle) was taken at a load average of 8
on 8 cores and does not compare with the 38.6 of the CI run. At ss_hot (6964c30) the seeds took the
same 94 reads as in the CI run, with 309 479 Newton iterations against 309 422, and every seed lies
within 0.18 ps of it. At ff_cold the seeds took 104 reads against 113 (389 208 Newton iterations
against 422 682), seed 16's walk stopped a code sooner and seeds 20, 7 and 15 moved by +0.61, -0.45
and +0.37 ps.

The power-up from an operating point would save 2 to 4 % of the bench, and the change of the
divider's phase in every read would need its own runs at every corner, so it was left for later.

A coarser time step was tried on the nominal deck at tt (nine cycles from the settled state).
At a 10 ps maximum step a cycle cost 8 % less, the zero moved by -0.09 ps, and the charge of
single cycles at one skew spread over 7 aC against about 2 aC at 5 ps, so a pair would carry
about 0.2 ps of that noise. At 20 ps a cycle cost 21 % less, but the charge slope rose from
10.3 aC/ps to 12.9 aC/ps and the zero moved by -0.36 ps. Both were left out.

Earlier, each seed's reads were made to start from its own pump and bias operating point, so a
read needs no more than its start cycle to settle. That removed the coarse deck of every seed and
most of the reads that chased a drifting zero (cycles a seed at tt from about 19 to 12.2, bench
of cf97750 against d701938).

The bench stays far over its 7 CPU-minute target, and the figure's accuracy sets a floor under
it. A read needs its start cycle and its pair, and a code needs a read of its own, so a walk of
3.15 codes costs at least 9.5 cycles, about 65 CPU-seconds at tt, and 20 seeds at least 22
CPU-minutes before the fixed part. Reads of one seed at one code and nearly one skew also differ
by several aC of charge beyond what their skews explain (above), which is the size of the 0.3 ps
that a change may move a seed. The target needs a deck that costs a
fraction of today's a cycle, for example a detector whose samplers for t1 to t4 are not in the
deck, which the architecture would have to allow.

Detector core alone
~~~~~~~~~~~~~~~~~~~

The detector is now four leaf blocks (phase detector guide): ``dll_pfd``, which sets the static
error, ``dll_sample`` with the t1 to t4 samplers, ``dll_guard`` with the guard decode, and
``dll_div``, the reference divider. The offset deck holds ``dll_pfd`` and ``dll_sample``, with the
guard's outputs held at their lock levels and the decode's and divider's input gates as loads
(offset bench guide). That takes the deck from 599 to 504 MOS. A first form of the deck also put
gates in place of the samplers' clocks (450 MOS), which moved the nominal zero by +0.13 ps
(failure notes). Three runs of ``IRIEDGE_WORKERS=2 signoff sim signoff/iriedge.toml offset
--corner tt``, one after the other on one machine at a load average of 2 to 6 on 8 cores, compare
as follows:

.. list-table::
   :header-rows: 1

   * - Figure
     - Whole detector (c75cf40)
     - Core, sampler clocks as gates (7476316, withdrawn)
     - Core and samplers (85b30dd)
   * - MOS in a read deck
     - 599
     - 450
     - 504
   * - ``cpu_s_per_cycle``
     - 5.93
     - 4.68
     - 4.49
   * - ``cycles_per_seed``
     - 14.70
     - 13.95
     - 13.95
   * - ``cpu_min``
     - 36.3
     - 28.0
     - 26.1
   * - ``wall_min``
     - 21.5
     - 15.9
     - 14.6
   * - ``spe_worst_ps`` (seed)
     - 6.60 (20)
     - 5.02 (10)
     - 6.33 (1)
   * - ``spe_sigma_ps``
     - 2.61
     - 2.57
     - 2.86
   * - ``spe_sigma_pretrim_ps``
     - 5.71
     - 5.27
     - 5.24
   * - ``sampler_offset_sigma_ps``
     - 2.31
     - 2.13
     - 2.14
   * - nominal power-up zero at code 8
     - +0.36
     - +0.51
     - +0.35
   * - ``spe_nominal_ps``, ``spe_nominal_trimmed_ps``
     - +0.47, -0.84
     - +0.64, -0.70
     - +0.66, -1.07
   * - ``start_gap_ps``
     - 0.11
     - 0.13
     - 0.31
   * - ``trim_step_ps``
     - 1.82
     - 1.84
     - 1.87

A cycle costs about a fifth less, a little more than the share of devices that the deck lost
(16 %), and the machine's load differed between the runs. The pump, bias block and tap buffers of
every seed carry the same offsets as before, but the detector's devices are drawn in a new order,
so each seed's detector differs. The seeds' errors before the trim agree with the former run's
to within 1.60 ps rms (correlation 0.96), the size of the detector's path skew, so the worst seed
and the sigma after the trim move by the new draw, not by the design. The nominal power-up zero
stays within 0.01 ps. The nominal reads from the settled state (code 8 and code 12) lie about
0.19 ps later than before, likely because the divider's four-cycle charge pattern, one phase of
which every read used to see, has left the deck. This was not run on its own.

Devices by deck
~~~~~~~~~~~~~~~

``make mos`` counts the MOS devices of every block in ``spice/`` through its instances, and of
every deck that the last runs left under ``build``. The divider and the guard left only the decks
that do not use them. The loop, ripple and PD decks keep the whole detector and the divider.

.. list-table::
   :header-rows: 1

   * - Deck
     - MOS, c75cf40
     - MOS, 85b30dd
   * - loop (and ripple), the whole ``dll_top`` with the bench's load
     - 968
     - 968
   * - offset read and power-up
     - 599
     - 504
   * - offset pump settling
     - 217
     - 217
   * - model bench's PD deck
     - 383
     - 300
   * - PD bench
     - 682
     - 682
   * - line decks of the band search and stage edges
     - 451
     - 451

The loop bench at tt on 7476316 (``signoff sim``, one process) took 17.1 CPU-minutes, 11.2
CPU-seconds a loop cycle, on the same 968 MOS as before.

Spur bench
----------

The spur bench runs line decks of the line, combiner and output buffer for 21 lines (20 seeds and
the nominal devices), and takes the nominal static error from the offset bench's own function.
Nine tenths of a line deck's CPU goes into device loads, about 3.8 ms a Newton iteration at tt, so
the iteration count is the measure of its cost that does not depend on the machine's load. The
decks of the whole CI run of 183cab3 took the following, by ngspice's own times and counts:

.. list-table::
   :header-rows: 1

   * - Group
     - Decks, tt
     - CPU-minutes, tt
     - Iterations, tt
     - Decks, ss_hot
     - CPU-minutes, ss_hot
   * - band search and stage edges
     - 6
     - 0.5
     - 9,878
     - 6
     - 1.1
   * - nominal gain decks
     - 2
     - 0.3
     - 4,649
     - 2
     - 0.4
   * - nominal static error
     - 6
     - 4.2
     - 51,223
     - 8
     - 4.2
   * - short decks (two edges)
     - 21
     - 3.8
     - 49,302
     - 21
     - 3.5
   * - record decks (eight periods)
     - 48
     - 26.6
     - 444,156
     - 58
     - 30.6
   * - starts replaced by a later start
     - 12
     - 4.9
     - 77,849
     - 0
     - 0

The record decks carried two thirds of it. A seed's first record landed about 1.5 ps long at tt
and 3 ps long at ss_hot, because the short deck's second edge passes before the bias lines have
settled. The secant between that short span and the first record then overshot at ss_hot, so most
seeds needed three records. At tt, six decks lost a completed run to a singular-matrix warning
in their gmin start and three stopped on the time step at the reference driver.

Three changes were kept, each checked against the figures of 183cab3:

- The record holds two periods after the four warm-up periods, not four, so a record deck runs
  7.95 ns instead of 10.45 ns (1670 time points instead of 2192 at tt). On the record decks of
  183cab3 two periods gave every seed's spur within 0.05 dB of four, the same mean within
  0.01 dB and the same worst tap move, at both corners.
- The first record is set from a span curve of the nominal line (spur guide, Line setting and
  record), which costs three nominal decks a corner and removes the settling shift and most of
  the delay gain's error from the first record.
- A seed whose gmin start has failed once starts its later decks with source stepping.

Two were tried and dropped. A record after three warm-up periods failed the 0.1 ps settling check
on the decks of 183cab3. The first form of the span curve (each seed's curve scaled from the
nominal one) put the first record on target for 11 of 21 seeds at tt (design failures, Spur bench
cost cuts that did not hold). The nominal static error, the warm-up, the 5 ps maximum step (50
steps an output cycle) and the 0.3 ps span tolerance were left as they were. The static error
comes from the offset bench's function, and the other three set the figures' accuracy.

.. list-table::
   :header-rows: 1

   * - Run
     - Record decks
     - Iterations
     - ``cpu_min``
     - ``mean_dbc``
     - Largest seed move
   * - tt, whole CI run of 183cab3 (two workers)
     - 48
     - 637,057
     - 40.5
     - -27.38 dBc
     -
   * - tt, two record periods and the scaled curve (not committed, one worker)
     - 31
     - not kept
     - 30.9
     - -27.38 dBc
     - 1.04 dB (seed 13)
   * - tt, 43920b8 (one worker)
     - 24
     - 293,118
     - 32.5
     - -27.41 dBc
     - 6.22 dB (seed 10), 1.65 dB (seed 13), 0.35 dB for the others
   * - ss_hot, whole CI run of 183cab3 (two workers)
     - 58
     - 592,810
     - 39.1
     - -28.72 dBc
     -
   * - ss_hot, 43920b8 (one worker)
     - 28
     - 304,875
     - 25.5
     - -28.73 dBc
     - 0.19 dB (seed 12)

The runs here shared the machine with four other workers. The nominal static error, whose decks
are the same in every run, took 249 CPU-seconds in 183cab3 and 273 and 353 in the two tt runs
here, so their CPU-minutes are inflated by up to 40 % against the iteration counts. At 183cab3's 3.8 ms an iteration the tt run of 43920b8 would have taken
about 18.5 CPU-minutes. Of its 293,118 iterations the nominal static error took 51,223, the band
search and the nominal line 25,136, the short decks 53,662 and the 24 records 157,970. Three
lines needed a second record (seeds 1, 7 and 9). With every first record on target the run would
need about 268,000 iterations, about 17 CPU-minutes, so the target of 15 is out of reach without a
cheaper static error or a shorter warm-up, and neither has been tried. At ss_hot seven lines
needed a second record (seeds 1, 2, 4, 7, 9, 15 and 16), and the run took 304,875 iterations
against 592,810 in 183cab3.

Measured cost
-------------

Every row comes from ``signoff sim signoff/iriedge.toml BENCH --corner CORNER --out DIR`` on the
schematic at the commit given. The loop rows are on the cycle counts above. CPU a cycle is that of
the whole loop deck for the loop bench and of the kick transients for the model bench.

.. list-table::
   :header-rows: 1
   :widths: 12 12 18 16 14 28

   * - Bench
     - Corner
     - CPU-seconds a cycle
     - CPU-minutes
     - Wall minutes
     - Commit
   * - ``loop``
     - tt
     - 12.0
     - 18.2
     - 18.3
     - c2205be
   * - ``loop``
     - ss_hot
     - 12.4
     - 24.5
     - 25.2
     - c2205be
   * - ``loop``
     - ff_cold
     - 27.2
     - 34.6
     - 35.9
     - c2205be
   * - ``loop``
     - ff_cold
     - 17.0
     - 24.7
     - 28.1
     - 4dcf22b (3 ps, reverted)
   * - ``model``
     - tt
     - 7.1
     - 5.84
     - 6.56
     - 4dcf22b
   * - ``model``
     - ss_hot
     - 6.5
     - 4.58
     - 5.49
     - 4dcf22b
   * - ``model``
     - ff_cold
     - 10.0
     - 8.02
     - 8.60
     - 4dcf22b
   * - ``offset``
     - tt
     - 8.8
     - 45.9
     - 27.9
     - f2a8750
   * - ``offset``
     - ss_hot
     - 8.6
     - 46.5
     - 28.7
     - 6964c30
   * - ``offset``
     - ff_cold
     - 7.8
     - 43.9
     - 28.1
     - 6964c30

The loop and model rows ran one at a time, with ``IRIEDGE_WORKERS=1``, on a machine with a load
average of about 7, beside other benches, and the model rows of 4dcf22b ran beside the 3 ps loop
run. The model bench of 4dcf22b is that of c2205be. In the tt loop run the band search and start
point took 9 line decks at 5.7 CPU-seconds each, the power-up 9.6 CPU-seconds a cycle over 7.2
cycles, the loop deck 12.0 over 69.4 cycles and the model part 2.4 CPU-minutes with 12 line
decks. At ss_hot the line decks took 7.5 CPU-seconds each, the power-up 12.8 a cycle over 12
cycles, the loop deck 12.4 over 89.2 cycles and the model part 2.4 CPU-minutes with 10 line
decks. At ff_cold the line decks took 13.7 CPU-seconds each, the power-up 17.0 a cycle over 6
cycles, the loop deck 27.2 over 59.4 cycles and the model part 3.7 CPU-minutes with 14 line
decks. The same line decks took up to twice their CPU in the CI run of 183cab3, so compare these
rows with the Cuts table above, not with the CI run. In the model runs the block runs took 2.87,
1.92 and 3.97 CPU-minutes at tt, ss_hot and ff_cold, and the noise part 2.69, 2.48 and
3.81.

The offset rows ran two seeds at a time (``IRIEDGE_WORKERS=2``) on the netlists of 183cab3, at a
load average of 8 on 8 cores, and their CPU a cycle is the bench's ``cpu_s_per_cycle``. A measured
seed needed 13.05, 13.50 and 15.15 cycles at tt, ss_hot and ff_cold, against 13.65, 13.5 and 16.5 in
the whole CI run of 183cab3, which took 38.6, 39.0 and 47.9 CPU-minutes at 6.9, 7.0 and 7.2
CPU-seconds a cycle.

The line, spur, ripple and logic benches were not run for this table, and the flow bench
is not built. Their last figures stand in the Budgets section of the architecture.

Whole CI run
------------

The whole CI run of abc8128 (``/usr/bin/time -v bash .ci/run`` on a clean clone with an empty
HOME, 8 cores) took 59.6 minutes of wall time and 338 CPU-minutes (20209 s user, 103 s system),
against the budget of 150. The benches ran four at a time under ``signoff run -j 4``.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_hot
     - ff_cold
     - Target each
   * - ``line``
     - 5.5
     - 7.0
     - 8.2
     - 8
   * - ``loop``
     - 16.7
     - 24.2
     - 29.1
     - 14
   * - ``model``
     - 3.8
     - 4.8
     - 6.7
     - 3
   * - ``offset``
     - 55.0
     - stopped at seed 18, not printed
     - 52.7
     - 7
   * - ``spur``
     - 26.4
     - 24.4
     -
     - 15
   * - ``ripple``
     -
     - 19.0
     -
     - 12

The offset bench costs 8.0 CPU-seconds a cycle at tt and 8.3 at ff_cold, and a seed needs about
19 cycles, so it is the largest share. On a 2-core machine the run would take about three hours,
over the 120-minute CI limit, so ``cpu-budget`` stands in ``signoff/pending``.
