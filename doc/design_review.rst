Design review
=============

The plan was reviewed before design work by reading it against the specification and working
concrete cases through it. Nothing was simulated in the review. The table below keeps each
finding, its severity, the fix carried into the design and the test or run that covers it. A
finding whose test does not exist yet says so, and the part stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - In lock the static error is constant, so a rule that waits for ``late`` to dither never
       declares lock and raises ``lol`` on a healthy loop.
     - high
     - ``dll_pd`` gives a window output ``inwin`` (t5 within about 10 ps of t0). Lock is 64
       in-window samples with ``tq`` reading 0011.
     - The PD bench (``make pd``) sweeps the t0-to-t5 skew and shows the window, and ``loop``
       needs ``inwin`` for lock and prints ``inwin_share``. The logic bench holds the model at
       +3 and -3 ps (lock, no ``lol`` for 10 us) and at +15 ps (never locks).
   * - DR-2
     - t5 was taken after a tap buffer and the reference before one, so lock left one period in
       five 45 ps long.
     - high
     - Six identical tap buffers. t0 comes from stage 0, so t0 and t5 have the same buffer,
       load and edge.
     - ``loop`` prints the five output periods.
   * - DR-3
     - Started with D = 0.85 T, the PFD paired a reference edge with its own t5 and shortened a
       short line.
     - high
     - Both PFD flops are cleared by a pulse on every falling edge of t0, so t5 pairs with the
       nearest rising edge of t0.
     - ``loop`` starts 5 % short and later steps the period so the line is 2 % long. The PD
       bench starts the line at 0.87 T, and so does a logic bench case.
   * - DR-4
     - A 5 % pump mismatch over a 117 ps PFD overlap gives 5.9 ps of static error at ss_hot.
     - high
     - Replica-matched pump, mismatch budget 1.5 % over the window, switch skew included.
     - PD bench prints the overlap, CP bench the residual charge in ps (``make pd``, ``make cp``)
       and ``loop`` the static phase error.
   * - DR-5
     - A 4-bit bank stepped 13 % against a 15 % band span, and the search could return a band
       that cannot reach T.
     - high
     - 5-bit binary bank on fixed capacitance (7.5 fF, first step about 6.5 %).
     - ``line`` prints the least overlap of every adjacent pair at every corner. The stage bench
       prints each band's reach in band steps. The ``model`` bench locks from preset codes at
       640 to 800 MHz in 10 MHz steps at every corner.
   * - DR-6
     - ``cal_fail`` could not be decided, and a missing reference looked like a steady reading.
     - high
     - ``refdiv`` (t0 divided by 32) lets the logic see the reference.
     - The PD bench shows ``refdiv`` toggling. The logic bench runs the reference absent from
       reset and removed while tracking, and 560 and 900 MHz, which end in ``cal_fail``.
   * - DR-7
     - Six transistor loops did not fit the CI time on 2 cores.
     - high
     - Each bench records its CPU and wall time. The phase detector is built of own transistors,
       because the kit cells' extracted netlists made the loop transient take hours.
     - Every bench prints ``cpu_min`` and ``wall_min``. Before the spur, ripple and noise work
       the whole ``signoff run -j 4`` took about 107 CPU-minutes and 36 minutes on 8 cores. The
       spur bench (62.9 CPU-minutes at ss_hot), the ripple bench (22.0) and the noise estimate
       (2.6 to 4.9 a corner) take the whole run well over 150 CPU-minutes, and the loop bench is
       still about twice its line. Open in ``signoff/pending`` (``cpu-budget``). A 2-core run is
       not timed.
   * - DR-8
     - About 1 pF of starving gates on each bias line was missing from the loop budget, and the
       spur mean was undefined.
     - medium
     - The spur is the Rayleigh mean of 20 seeds. Starving device sizes are set from the stage
       mismatch bench.
     - The ``spur`` bench gives -18.6 dBc at ss_hot with sigma(td)/td of 3.94 % (``signoff
       sim`` at ss_hot), so the starving and switching devices were not sized for matching. The
       stage mismatch bench and the bias-line AC bench are not built. Open in
       ``signoff/pending``.
   * - DR-9
     - The ripple estimate was 25 % low and the compensation was checked only at DC.
     - medium
     - Supply compensation in ``dll_bias`` (``Rcomp``). Its sensitivity is to be measured at
       50 MHz through the bias lines.
     - The ``ripple`` bench measures the line's sensitivity at 50 MHz through the bias lines at
       both ends of the window: -1.06 and -1.27 at ss_hot, the same as at DC, so the bias-line
       pole filters nothing, and the period jitter is 43.8 ps against 15 ps (``signoff sim`` at
       ss_hot). The loop gain at ss_hot is about 0.07, not the 0.28 assumed. With its currents
       held, the stage's own sensitivity changes sign across the window (+0.54 to -0.79 at
       ss_hot), so one supply slope of the starve current cannot meet 0.27 at both ends. Open in
       ``signoff/pending``.
   * - DR-10
     - A 15 % start error is out of reach of one band, and a DLL sees a reference phase step for
       one cycle only.
     - medium
     - ``loop`` starts 5 % short with ``vctrl`` inside the window and steps the period by -2 %.
     - ``loop`` prints ``start_error_pct``, ``step_error_ps`` and ``step_settle_ns``.
   * - DR-11
     - At 49 % duty the guard called a line of 2.50 to 2.52 T too short.
     - low
     - The search closes the loop only on a band whose mid-voltage pattern reads 0011.
     - Logic bench cases at 49 % and 51 % duty, and the ``model`` bench's lock sweep at both
       duties.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2-1
     - ``late`` defined as t5 sampled on t0 reads 1 when the line is short, the opposite of its
       name, and the order of the ``tq`` bits was open.
     - high
     - ``late`` is 1 when D > T. ``tq1`` is t1 sampled on t0, so the locked pattern tq1..tq4 is
       0011 (``tq[3:0]`` = 4'b1100 with ``tq[0]`` = t1 in the logic).
     - PD bench prints ``late`` and ``tq`` for short, locked and long lines.
   * - R2-2
     - t0 came from a fast reference edge and t1 to t5 from slow stage edges, so lock did not
       give equal tap spacing.
     - high
     - Stage 0 sits between the reference input and t0, and a dummy stage loads stage 5.
     - ``loop`` prints the five output periods and ``period_spread_ps``, judged by the row
       ``period_spread`` at every corner.
   * - R2-3
     - ``refdiv`` at 100 MHz sampled at 200 MHz can read constant for 40 cycles with a live
       reference.
     - medium
     - ``refdiv`` divides t0 by 32, so each half period spans at least four ``clk`` cycles.
     - The PD bench shows the division. The logic bench sweeps the clock phase at 800 MHz with
       unequal ``refdiv`` duty.
   * - R2-4
     - The static phase error was judged without pump or detector mismatch, which alone can
       exceed 6 ps.
     - high
     - A fixed-seed mismatch run of the pump, its mirrors and replica, the PD and the t0 and t5
       buffers.
     - The offset bench (``make offset``) is built but does not complete on the first-cut pump,
       and the row stands in ``signoff/pending`` (see R3-1).
   * - R2-5
     - A band locked near the end of the window has no margin left for supply and temperature
       drift while the band is frozen.
     - medium
     - Each band must reach one step plus the drift at fixed process.
     - Not built yet, listed in ``signoff/pending``.

Third review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R3-1
     - The static phase error budget added sigmas, while the row takes the worst of 20 seeds,
       which lies about 1.9 sigma out.
     - high
     - Nominal error at most 1 ps and sigma at most 1.8 ps, budgeted apart. A trim of the sink
       current if sizing falls short.
     - The offset bench (``make offset``) prints the nominal error, the sigma and the worst seed,
       before and after the trim. The sink trim is built. At tt on the final pump (nominal and
       seeds 1 to 7) the nominal error is +0.31 ps and the worst after the trim 13.5 ps, set by
       the detector's mismatch, so the row is open in ``signoff/pending``. The bench takes about
       180 CPU-minutes a corner and is not in CI.
   * - R3-2
     - The dump follower's offset moves charge between ``vctrl`` and the dump node in every
       make-before-break window.
     - high
     - Follower and servo offsets of about 2 mV sigma.
     - The offset bench puts mismatch on the follower and the servo, and the pump bench prints
       their offset sigmas: 4.7 to 5.3 mV (follower) and 26 mV (servo) on the final pump, whose
       servo offset moves the source-sink match by under 0.4 %. The follower misses 2 mV, open
       in ``signoff/pending``.
   * - R3-3
     - A trim driven by ``late`` would settle at the window's edge, because the window sat after
       t0.
     - high
     - The trim's sign comes from a sampler at the window's centre, moved only while ``inwin``
       holds, with a dead band.
     - The window is built about the ``late`` sampler, whose threshold the PD bench puts 0.1 to
       0.6 ps before t0 at every corner, and the trim steps on ``late``. The logic case
       ``trim_sampler_10`` holds lock with a 10 ps sampler offset. Under mismatch the offset
       bench finds the sampler up to 13 ps from t0, so the trim helps only once the detector is
       sized for matching (``pd-matching`` in ``signoff/pending``).
   * - R3-4
     - The bandwidth formula read low, and the fast corner's passives take the row over 64 MHz.
     - high
     - ``bw_mhz`` from the sampled loop, where |K / (z - 1 + K)| = 0.707, and a larger loop
       capacitor.
     - ``loop`` prints ``k_short``, ``k_long`` and ``bw_mhz`` from the larger, a unit test gives
       92 MHz for K = 0.5 at 800 MHz, and the row ``loop_bandwidth`` is judged at every corner.
       ``Cloop`` is 0.22 pF, sized at ff_cold, because K spreads 4.5 times over the corners (see
       the failure notes), so tt sits at K of about 0.17 rather than 0.25.
   * - R3-5
     - The CPU budget still counted the first loop's 5 ps step.
     - medium
     - The 2 ps step only where needed, one comparison of both steps, and a CPU figure for
       every bench.
     - ``decks.max_step`` gives 2 ps at ff_cold only (4 ps for the tt loop deck). Three tt line
       decks at 5 and 2 ps differ by 0.04 ps and 2.3 times the CPU. Every bench prints
       ``cpu_min``. The loop exceeds its 15 CPU-minute line at every corner (27.5 at tt, 32.4
       at ss_hot and 40.6 at ff_cold on the final pump, with the power-up run), and the offset
       bench takes about 180 CPU-minutes a corner, so it is not in CI. A 2-core run is not
       timed. Open in ``signoff/pending``.

Waveforms of the first loop
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W-1
     - ``inwin`` never went high in lock, because the window opened only after t0.
     - high
     - Three samplers on their own clock read t5 through none, one and two inverter pairs, so
       ``late`` sits at t0 and the window about it.
     - The PD bench sweeps the skew from -20 to +20 ps at every corner (window -7.5 to +8.5 ps
       at tt, -9.5 to +10.5 ps at ss_hot, -5.5 to +6.5 ps at ff_cold). ``loop`` needs ``inwin``
       and ``tq`` for lock and prints ``inwin_share``.
   * - W-2
     - The loop removed 0.53 of its error a cycle while short and 0.36 while long.
     - high
     - The dump node lagged ``vctrl`` after power-up, so the sink drew extra charge. The pump is
       enabled once the dump node has settled, and the bench checks it.
     - ``loop`` prints ``k_short`` and ``k_long`` and judges the larger. The model bench settles
       steps of both signs.
   * - W-3
     - The PFD overlap was about 54 ps at tt.
     - medium
     - A reset path of two inverters instead of six was tried and is not kept, because it moved
       the loop's gain away from the model.
     - The PD bench prints the up and dn widths in lock. With two inverters they were 36.4 and
       36.0 ps at tt and 26.2 and 25.8 ps at ff_cold, with the pump's charge linear through zero
       from -5 to +5 ps of skew. The loop bench's waveforms show about 51 ps at tt with the six
       inverters kept. Open in ``signoff/pending``.
   * - W-4
     - The ASAP7 models stop the ff_cold decks at a 5 ps maximum step.
     - high
     - ff_cold decks run at 2 ps.
     - ``line`` and ``loop`` run at ff_cold in every CI run.

Changes after the third review
------------------------------

The logic bench showed that with the present bands the loop locks to references from about 300 to
1580 MHz, so the first review's cases at 560 and 900 MHz (DR-6) locked instead of ending in
``cal_fail``. The reference monitor now counts ``clk`` cycles over four ``refdiv`` periods and
treats a reference outside 640 to 800 MHz as absent. The pump's static error under mismatch
also led to a 4-bit trim of the sink current, stepped by the logic, and to larger pump devices.

Fourth review
-------------

The three changes (the reference range check, the sink trim and its controller, and the pump's
new sizes) were reviewed by reading the specification, the architecture and a description of
the changes, with no access to the design files and nothing simulated. The review checked the
range window at 640 and 800 MHz at any clock phase, reset during a window and a returning
reference, the trim's sign chain, its range at each corner and its settling wait, and found no
fault there.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R4-1
     - A seed whose static error before the trim lies just outside the window (about 8 to 9 ps
       at ss_hot) never reaches TRACK, so the trim never runs and calibration ends in
       ``cal_fail``.
     - high
     - The trim also steps in ACQUIRE when a whole batch reads 0011 but misses the window, and
       each step gives ACQUIRE its time again.
     - Logic cases ``acquire_trim_plus11``, ``acquire_trim_minus11``, ``acquire_trim_restore``,
       ``offset_plus20``
   * - R4-2
     - One window miss discarded a batch or undid and froze a step, so about 1 ps of jitter
       near the window edge stalls the trim or freezes it off zero.
     - medium
     - Discard or undo only at 8 misses in a batch, and retry after an undo. In ACQUIRE one
       miss still lets a batch step, because lock needs 64 clean samples in a row.
     - Logic cases ``trim_scattered_misses``, ``trim_undo_limit``
   * - R4-3
     - The follower's offset turns into static error as 1/Icp, so at 5 uA a 4.9 mV offset
       sigma is about 4.9 ps sigma.
     - medium
     - None yet. The offset bench runs at the preset voltage, where Icp is near 20 uA at every
       corner. The band drift can move a held loop low in the window.
     - Open, listed with the band drift in ``signoff/pending``
   * - R4-4
     - A reversal kept the code before the last step, which can be the worse one (+2.0 ps
       against -0.2 ps at ss_hot).
     - low
     - Keep the code whose batch count was nearer an even split.
     - Unit cases of the trim controller, both orders of counts
   * - R4-5
     - A TRIM write left the reversal state set, and a written code outside 4 to 12 was not
       defined.
     - low
     - A write clears the state, and the trim steps only toward 4 to 12.
     - Logic case ``trim_write_start``
   * - R4-6
     - A reference near 615 MHz fails 63 % of range windows, so with auto-relock calibrations
       start and abort without end.
     - low
     - The range fault clears after two in-range windows in a row.
     - Logic case ``ref_edge_alternate`` and the monitor's unit window patterns
   * - R4-7
     - One more skew search a seed in the offset bench takes CI over 150 CPU-minutes.
     - low
     - The trim's second code is measured in the same transient as the skew search.
     - The offset bench's ``cpu_min`` at every corner, and ``cpu-budget`` in
       ``signoff/pending``

Fifth review
------------

The design after the corners, noise, spur and ripple benches was reviewed against the
specification, the locked rows and the project's own figures. Its logic was run through extra
sequences in its own bench. Findings R5-1 to R5-13 and W-5 rest on those runs, and R5-14 to R5-18
on a reading of the revised plan.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R5-1
     - Slow starved edges meet 4-fin switches and a 2-fin tap input, so the taps spread 3.94 %
       of td at ss_hot, the mean spur is -18.6 dBc, and seed 20 loses output pulses.
     - high
     - Adopted: 128-fin switches, 4 x 64-fin starving stacks, a 64-fin tap input and 48-fin
       combiner pairs, with the bias diodes at three times a stage's current and 0.4 pF on each
       bias line. In the whole CI run of 183cab3 the spur bench gives sigma(td)/td of 1.85 % and
       1.58 % and a mean of -27.4 and -28.7 dBc at tt and ss_hot, with no seed losing an edge.
       The spur row needs about 0.6 % (line matching guide).
     - ``spur`` at tt and ss_hot (rows ``spur``, ``spur_rayleigh`` and ``output_edges``); the
       matching bench (``benches/matching.py``)
   * - R5-2
     - ``Rcomp`` raises the starve current 1.6 % for 1 % of vdd against a stage that speeds up
       with the supply, so the ripple gives 43.8 ps at ss_hot.
     - high
     - The resized stage's held-current s is +1.1 to +1.4 at every corner, and ``Rcomp``
       (2.2 kOhm on the 4.5 times larger diode) brings the open-loop s with the bias as drawn to
       -0.159 and -0.065 at tt, -0.161 and -0.089 at ss_hot, +0.196 at the 640 MHz lock point at
       ss_hot, and -0.065 at both ends at ff_cold (``make ripple-supply`` on 1eb8343). In the
       whole CI run of 4199a58 the ripple gives 9.6 ps at ss_hot, printed before the bench failed
       its hold check (R5-3).
     - ``ripple`` at ss_hot (rows ``ripple_jitter`` and ``ripple_lock``, and its open-loop s at
       both window ends); ``make ripple-supply`` for every corner
   * - R5-3
     - The ripple record starts before the ss_hot loop has settled.
     - medium
     - A gain run fits the loop's own K, the loop is held four time constants before the
       ripple, the record starts three after the onset, and the bench fails when the held error
       drifts by more than 0.5 ps. At ss_hot in the whole CI run of 4199a58 (K 0.185, 20 held
       cycles) the check failed with +0.84 ps, because the 16 drift cycles lay inside the
       settling from the pump's enable. Since 130210c the 16 drift cycles follow the four time
       constants (36 held cycles at that K). That change has not been run yet.
     - ``ripple`` at ss_hot (``hold_drift_ps``)
   * - R5-4
     - Under the ripple ``inwin`` is high in 6 of 26 cycles, and nothing judges it.
     - high
     - Row ``ripple_lock`` (``ripple_inwin_share`` at least 0.75), met with
       1.00 in the whole CI run of 4199a58.
     - ``ripple`` at ss_hot
   * - R5-5
     - The offset bench read the trimmed error at a predicted code.
     - medium
     - The bench steps the code as the logic does and reads ``late`` at the measured zero of
       each code, reporting the error where ``late`` flips.
     - ``offset`` at every corner (``spe_worst_ps``, ``late_far_reads``)
   * - R5-6
     - ``locked`` stayed high with no ``lol`` after the detector dropped lock at TRACK entry.
     - high
     - TRACK is entered on lock without loss and left whenever the detector's lock drops.
     - Logic case ``lock_cleared_at_entry``
   * - R5-7
     - The trim oscillated in ACQUIRE for ever (8 to 7 and back, 30 steps in 20 us).
     - high
     - The trim stops at its first reversal or after its travel of 4 steps.
     - Logic case ``trim_seed_12``
   * - R5-8
     - The TRACK trim walked a seed out of the window and relocked without end.
     - high
     - An undone code ends the trim until its start code is restored, so it is never tried
       again across a relock.
     - Logic cases ``trim_sampler_pump``, ``trim_undo_limit``
   * - R5-9
     - The ACQUIRE trim stepped while the window never opened, delaying ``cal_fail`` to 3.4 us
       and leaving the trim at 12.
     - medium
     - The trim steps only on batches in which ``inwin`` was seen, and its start code and travel
       are restored at every band retry and at ``cal_fail``.
     - Logic cases ``override_rail_fail``, ``retry_lock_time``, ``acquire_trim_restore``
   * - R5-10
     - The loop gain spreads 4.4 times over the corners (9.6 MHz at ss_hot).
     - medium
     - A 4-bit pump code in the bias block's pump mirror, set by the logic from the band
       (band 0 code 5, band 1 code 6, band 5 code 2). In the whole CI run of 4199a58 (ff_cold from
       the loop bench alone on 8b67dde) K is
       0.251 and 0.273 at tt, 0.151 and
       0.162 at ss_hot and 0.223 and
       0.263 at ff_cold, so the bandwidth is 41.0,
       22.6 and 39.1 MHz. ss_hot stays under the
       architecture's 0.17, because band 0 at code 10 set the model 36.9 % from the transistors
       (``k-spread`` in ``signoff/pending``).
     - ``loop`` at every corner (rows ``loop_bandwidth`` and ``loop_bandwidth_min``); logic case
       ``pump_code_band``
   * - R5-11
     - CI took 308 CPU-minutes and held no offset bench.
     - high
     - The offset bench joins the configuration, on decks that hold only the detector, pump,
       bias and the t0 and t5 taps.
     - The whole CI run, timed, and every bench's ``cpu_min``; ``cpu-budget`` in
       ``signoff/pending`` while the total exceeds 150
   * - R5-12
     - A recovered ngspice error in the spur bench's log voided the tt run.
     - medium
     - The seed runner logs only the failure of the start that it gives up on.
     - ``spur`` at tt in CI
   * - R5-13
     - The detector's 1 to 4-fin t0 and t5 paths and samplers set the static error under
       mismatch (13.5 ps after the trim at tt).
     - high
     - Not fixed yet. Sizings with 8 to 16 fins at every crossing gave 0.84 ps of path skew and
       1.05 ps of sampler offset sigma at tt (seeds 1 to 6), but stopped the nominal PD bench's
       fine deck on the time step, so the detector keeps its sizes (PD guide).
     - ``make pd-mismatch``, and ``offset`` at every corner; ``static_phase_error_mismatch`` and
       ``pd-matching`` in ``signoff/pending``
   * - R5-14
     - The first matching sizes met their targets by only 1 dB of spur, and the bias-line pole
       fell under 300 MHz.
     - high
     - The bias diodes run at about three times a stage's current (833 MHz on ``vbn`` at ss_hot
       without decoupling). The 0.4 pF that each line now carries against the switching kicks
       brings the poles to 261 MHz on ``vbn`` and 520 MHz on ``vbp``, so ``vbn`` is under the
       budget (``bias-pole`` in ``signoff/pending``).
     - ``CORNER=C python3 benches/matching.py bias``, and ``spur`` at tt and ss_hot
   * - R5-15
     - A supply term that adds a fixed current cannot hold the supply sensitivity at both ends
       of the window.
     - high
     - Not changed. ``Rcomp`` on the resized diode already holds the open-loop s within 0.27 at
       both window ends at every corner and at the 640 MHz lock point at ss_hot (R5-2), because
       the held-current s of the matched stage hardly changes across the window (+1.43 to
       +1.12). The margin is least at the ss_hot lock point (+0.196).
     - ``make ripple-supply``; ``ripple`` at ss_hot
   * - R5-16
     - With 64 in-window samples in a row for lock, a loop whose window holds in 84 % of cycles
       never locks.
     - high
     - Lock on at least 12 of 16 samples in each of four batches in a row, loss at 8 misses in
       16, and an ACQUIRE time-out of 96 cycles without lock.
     - Logic case ``lock_window_sixth``
   * - R5-17
     - An ACQUIRE trim gated on the 0011 pattern repeats R5-9.
     - medium
     - The trim is gated on ``inwin`` seen in the batch, not on the pattern.
     - Logic cases ``override_rail_fail``, ``retry_lock_time``
   * - R5-18
     - The revised CPU table could not fit 150 CPU-minutes.
     - high
     - One nominal static error a corner for the spur bench, offset decks without the line,
       and a loop run that ends soon after its step has settled.
     - Every bench's ``cpu_min`` in the timed CI run; ``cpu-budget`` in ``signoff/pending``
   * - W-5
     - At ss_hot ``spe_ps`` was read while the error still drifted 0.18 ps a cycle.
     - medium
     - ``spe_ps`` is read over the last 16 cycles before the step, and the bench fails when
       their drift reaches 0.05 ps a cycle.
     - ``loop`` at every corner (``spe_drift_ps_per_cycle``)

Sixth review
------------

The design of c75cf40 was reviewed from a clean-clone CI run, the loop records read cycle by cycle,
the spur and offset figures and every netlist. Its findings and the trials behind R6-1 are given in
full in the line matching guide. Figures marked CI come from the whole CI run named in the README.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R6-1
     - The fc - fref spur is the taps' rise-minus-fall spacing error (2.46 % of td at ss_hot),
       and the stage runs its two edges through disjoint starving devices.
     - high
     - The line and its bias scaled by six, widths and currents alike, with the bias diodes at
       4.5 times a stage's current. The matching bench gives a spacing rise minus fall of 1.14 %
       at tt and 1.11 % at ss_hot, each edge 0.64 to 0.73 % (36a98c2), and the spur bench
       -34.35 dBc at ss_hot with no seed losing an edge (3d26f35). ff_cold's rising and falling
       stage delays are 2.0 ps apart against 1 ps (``line-rise-fall`` in ``signoff/pending``).
     - ``CORNER=C python3 benches/matching.py`` (``--group`` for the split); ``spur`` at tt and
       ss_hot (CI)
   * - R6-2
     - The loop deck holds 962 MOS and CI takes 223 CPU-minutes.
     - high
     - The divider is its own block (``dll_div``) and the detector is split into ``dll_pfd``,
       ``dll_sample`` and ``dll_guard``, so decks that need no divider or guard leave them out.
       ``make mos`` prints every block's count and, after the whole run, every deck's. Scaling
       added no device. The total stays over 150 (``cpu-budget``).
     - ``make mos``, ``make mos-decks``; the timed CI run
   * - R6-3
     - The static error under mismatch is the late sampler's offset plus half a trim step.
     - medium
     - The detector's matched paths at 8 to 16 fins with 12-fin tap receivers (path skew and
       late-sampler sigma 0.56 and 0.94 ps at tt, 0.78 and 0.90 ps at ss_hot, ``make
       pd-mismatch`` on 89b6c61) and a 7-bit sign-magnitude trim of 0.44 to 0.65 ps a code (offset
       bench on cdd63ff). Figures of the two together are in the README's table (CI).
     - ``offset`` at every corner (CI); ``make pd-mismatch``
   * - R6-4
     - The detector resizes stopped on the time step at nodes with no capacitance.
     - medium
     - Drivers tapered to at most about twice their load's gate fins. The stops came from
       ngspice's default charge tolerance (10 fC), far above a detector node's few hundred aC, so
       the PD, loop and model decks run at a 1e-16 C tolerance, as the offset deck did, and every
       PD bench deck runs at the corner's step (ss_hot and ff_cold on b22877d).
     - ``make pd`` at every corner
   * - R6-5
     - The pump's switches and follower are sized for 60 uA but run at 4.8 to 11.8 uA.
     - medium
     - Open. A trial pump (d04d4a9) with 6 and 3-fin switches and a stacked follower met the
       residual check at every used code's current at every corner, but moved the lock point and
       missed the model's agreement at tt and ss_hot, and its follower rang on two ff_cold seeds,
       so it was not adopted (design failures).
     - ``make cp``; ``pump-residuals`` and ``pump-offsets`` in ``signoff/pending``
   * - R6-6
     - ``clk_out`` duty is 56.1 % at ff_cold with nominal devices and 43 to 61 % over seeds.
     - medium
     - An AC-coupled output buffer: each side of the combiner through 20 fF into a resistive-
       feedback inverter at its own trip point. Behind ideal 50 % taps it gives 49.2 to 50.7 % at
       every corner at 640 and 800 MHz (output buffer guide).
     - ``loop`` (``duty_pct``, ``duty_own_pct``) at every corner; ``spur`` (duty over seeds)
   * - R6-7
     - ``locked`` rises on a batch that ends on misses.
     - low
     - The fourth good batch completes lock only once three good samples in a row have been read
       at or after its end, so a batch that ends on misses waits for the run (control logic
       guide, Acquisition and lock).
     - Logic case ``lock_step_batch_end``; the lock detector's unit cases
   * - R6-8
     - The random jitter estimate was the kick transient's step noise.
     - medium
     - Kicks at a 1 ps step at every corner, charges sized to the scaled nodes, a run without
       kicks that carries the same sources at zero charge, and a bench that fails when its repeat
       error exceeds a tenth of the smallest class's largest shift.
     - ``model`` at every corner (``rj_ps``, ``kick_repeat_ps``)
   * - R6-9
     - Degeneration runs the V-I converter out of saturation and cuts the supply term.
     - high
     - No degeneration. The scaled line holds s within 0.27 at both window ends at every corner
       and +0.184 at the 640 MHz lock point at ss_hot (``make ripple-supply`` on 26878db).
     - ``make ripple-supply``; ``ripple`` at ss_hot
   * - R6-10
     - Tap or stack area without current pulls band 0 under 4.4 GHz at ss_hot.
     - high
     - Current scaled with the area: band 0 reaches 6.59 GHz at ss_hot (line bench on 36a98c2).
     - ``line`` at every corner
   * - R6-11
     - ``clk_out`` duty carries five times the reference's duty error.
     - medium
     - The loop bench measures the reference's part on the combiner and buffer behind ideal taps
       at the reference's measured duty and at 50 %, and prints the circuit's own share. The
       buffer passes about half of a duty error, so five times the error would overstate the part.
     - ``loop`` (``duty_ref_part_pct``, ``duty_own_pct``)
   * - R6-12
     - K at ss_hot sits near the floor while higher codes move the model away.
     - medium
     - Band 0 at code 6: K 0.155 and 0.167 at ss_hot with the model 15.9 % from the transistors;
       code 7 gave 0.171 and 18.2 % (loop bench on 3fccbeb). The model still misses the gain that
       grows with the pump current (``k-spread``).
     - ``loop`` at every corner; logic case ``pump_code_band`` (every band)
   * - R6-13
     - The offset deck's floor keeps CI above 150 CPU-minutes.
     - medium
     - The offset deck holds the detector core and the tap samplers without guard decode or
       divider (504 MOS against 599): 26.1 against 36.3 CPU-minutes at tt (offset bench on 85b30dd
       and c75cf40).
     - ``offset`` ``cpu_min`` (CI)
   * - R6-14
     - The offset method's record ends before its last cycle bound on a slower tap, and the loop
       bench reads a level at a fixed 0.5 ns.
     - medium
     - The read deck's end follows the latest n0 edge lag of the nominal power-up, and the loop
       bench reads an output only after it has sat at one rail for a fifth of a period.
     - ``spur``, ``offset`` and ``loop`` on the scaled line; tests in ``tests/test_offset.py``
       and ``tests/test_levels.py``
   * - R6-15
     - The datasheet gave the 4-bit trim's wiring, a TRIM reset of 8 and an earlier design's
       figures.
     - high
     - The datasheet follows ``rtl/`` and the runs of the present design.
     - Read against ``rtl/`` and the README, with no automated check
